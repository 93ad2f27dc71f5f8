// Liberty verilog
