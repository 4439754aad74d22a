// ----------------------------------------------------------------------------
// table_dcalc.v: three buffers for table lookup checks
// ----------------------------------------------------------------------------

module table_dcalc (in_mid, in_high, in_low, out_mid, out_high, out_low);
  input  in_mid, in_high, in_low;
  output out_mid, out_high, out_low;

  tbuf u_mid  (.A(in_mid),  .Y(out_mid));
  tbuf u_high (.A(in_high), .Y(out_high));
  tbuf u_low  (.A(in_low),  .Y(out_low));
endmodule
