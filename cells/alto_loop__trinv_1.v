// ----------------------------------------------------------------------------
// alto_loop__trinv_1.v: functional model of the reconfigurable stage
// ----------------------------------------------------------------------------

`ifndef ALTO_LOOP__TRINV_1_V
`define ALTO_LOOP__TRINV_1_V

`timescale 1ns / 1ps
`default_nettype none

// With C1 and C2 both low no pass-gate conducts, so Y is x while A is low.
// A high still pulls Z up through the pull-up, so Y is low.
primitive alto_loop__udp_trinv (
    Y ,
    A ,
    C1,
    C2
);

    output Y ;
    input  A ;
    input  C1;
    input  C2;

    table
     // A  C1  C2 : Y
        1   ?   ? : 0 ;
        0   1   ? : 1 ;
        0   ?   1 : 1 ;
        0   0   0 : x ;
    endtable
endprimitive

`ifdef USE_POWER_PINS

`celldefine
module alto_loop__trinv_1 (
    Y   ,
    A   ,
    C1  ,
    C2  ,
    VB  ,
    VP  ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // Ports
    output Y   ;
    input  A   ;
    input  C1  ;
    input  C2  ;
    input  VB  ;
    input  VP  ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    // Local signals
    wire trinv0_out_Y     ;
    wire pwrgood_pp0_out_Y;

    //                                 Name         Output             Other arguments
    alto_loop__udp_trinv               trinv0      (trinv0_out_Y     , A, C1, C2              );
    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp0 (pwrgood_pp0_out_Y, trinv0_out_Y, VPWR, VGND);
    buf                                buf0        (Y                , pwrgood_pp0_out_Y      );

    // Delays of the H library's default group at 10 ps and 0.5 fF
    specify
        (A => Y) = (0.423, 0.171);
    endspecify

endmodule
`endcelldefine

`else  // USE_POWER_PINS

`celldefine
module alto_loop__trinv_1 (
    Y ,
    A ,
    C1,
    C2,
    VB,
    VP
);

    // Ports
    output Y ;
    input  A ;
    input  C1;
    input  C2;
    input  VB;
    input  VP;

    // Local signals
    wire trinv0_out_Y;

    //                   Name    Output        Other arguments
    alto_loop__udp_trinv trinv0 (trinv0_out_Y, A, C1, C2    );
    buf                  buf0   (Y           , trinv0_out_Y );

    // Delays of the H library's default group at 10 ps and 0.5 fF
    specify
        (A => Y) = (0.423, 0.171);
    endspecify

endmodule
`endcelldefine

`endif  // USE_POWER_PINS

`default_nettype wire
`endif  // ALTO_LOOP__TRINV_1_V
