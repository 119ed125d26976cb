// Four-bit counter with enable and synchronous clear, isolated at its inputs and terminal count.
module counter (clk, en, clr, sleep, sleep_b, count, tc);
  input clk, en, clr, sleep, sleep_b;
  output [3:0] count;
  output tc;

  wire en_iso, clr_iso, tc_core;
  reg [3:0] count;

  // ISOLATION
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso_en (.A(en), .SLEEP_B(sleep_b), .X(en_iso));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 iso_clr (.A(clr), .SLEEP(sleep), .X(clr_iso));
  sky130_fd_sc_hd__lpflow_isobufsrc_2 iso_tc (.A(tc_core), .SLEEP(sleep), .X(tc));

  // COUNT
  always @(posedge clk)
    if (clr_iso)
      count <= 4'd0;
    else if (en_iso)
      count <= count + 4'd1;

  assign tc_core = en_iso & (count == 4'hf);
endmodule
