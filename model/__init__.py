"""Verilog-A model of the buffer, its fit from the block benches and the model bench."""
