"""Liberty and Verilog written from the measurements."""
