// Five-stage chain with one open-output inverter on every internal net.
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  // STAGES
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 s1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 s2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 s3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__nand2_1 s4 (.A(1'b1), .B(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 s5 (.A(n4), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 f1 (.A(n1), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 f2 (.A(n2), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 f3 (.A(n3), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 f4 (.A(n4), .Y());
endmodule
