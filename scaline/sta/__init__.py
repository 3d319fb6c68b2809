"""OpenSTA\x27s second opinion on the tables: the crossing design and its flow."""
