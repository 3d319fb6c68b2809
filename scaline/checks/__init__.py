"""Our own second simulations and tool runs on what was written."""
