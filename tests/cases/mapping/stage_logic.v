// ----------------------------------------------------------------------------
// stage_logic.v: opened enable loop around one stage
// ----------------------------------------------------------------------------

module stage_logic (en, loop_in, side, C1, C2, VB, VP, loop_out, tap);
  input  en, loop_in, side;
  input  C1, C2, VB, VP;
  output loop_out, tap;

  wire enabled, stage_y;

  // enable NAND
  assign enabled = ~(en & loop_in);

  alto_loop__trinv_1 stage (.A(enabled), .C1(C1), .C2(C2), .VB(VB), .VP(VP), .Y(stage_y));

  // loop cells and tap
  assign loop_out = ~(stage_y | side);
  assign tap      = en ? ~stage_y : ~(side & loop_in);
endmodule
