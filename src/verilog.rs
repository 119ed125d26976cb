// Kit Verilog functional models: owned by the parser work.
