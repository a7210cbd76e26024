"""Views written from Python: Liberty, Verilog."""
