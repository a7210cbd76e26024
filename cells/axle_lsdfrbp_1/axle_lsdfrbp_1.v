// axle_lsdfrbp_1: level-shifting D flip-flop, positive edge, asynchronous
// active-low reset (RESET_B low: Q=0, Q_N=1).  D in the VDDL domain; CLK,
// RESET_B, Q, Q_N in the VDD domain.  Logic only: the supplies VDD, VDDL and
// VSS of the .SUBCKT are left out, as the kit's flop models leave theirs.
// The specify values are from a first measured run on the hand schematic
// (not an extraction), mos_tt, VDD 1.2 V, 25 C, VDDL 0.6 V, 100 ps input
// ramps, 2 fF on Q and on Q_N; ns.  They are to come from the cell's
// Liberty once it is characterised (UNMET.md, flop-lsdfrbp-1).
// Path delays: the tt delays printed by
//   python -m axle.signoff.postlayout gate --cell axle_lsdfrbp_1 \
//       --netlist cells/axle_lsdfrbp_1/axle_lsdfrbp_1.cdl
// (50% of the CLK or RESET_B ramp to 50% of VDD, the greatest over the
// clocked bench's edges that move the output).
// Timing-check limits: one scan run on an earlier revision of the schematic
// (before the master's devices and MPT were narrowed to 0.30 um, the clock
// inverters folded, the slave keeper's stack reordered and Q_N taken from Q;
// not re-run since) at the same conditions by a script outside the
// project's commands (not kept), at
// 50 ps steps (25 ps for the widths): setup the least D-to-CLK offset from
// which every greater one takes D with CLK->Q at most 10% above its settled
// value; hold the least time after CLK from which a D change leaves Q
// within 10% of VDD (negative: D may change before the edge); recovery and
// removal the same for the release of RESET_B; widths the narrowest pulse
// (50% to 50%) from which every wider one works.  Not measured at other
// corners or slews.
// Icarus Verilog parses the timing checks but does not perform them (its
// warning says so): the delayed_* nets become copies of the pins and the
// notifier never changes there.
`timescale 1ns/1ps

`ifdef _axle_udp_lsdfrbp_
`else
`define _axle_udp_lsdfrbp_
// Positive-edge D register with active-high reset r; any change of the
// notifier v makes q unknown.
primitive axle_udp_dff_rst (q, clk, d, r, v);
  output q;
  reg q;
  input clk, d, r, v;
  table
  // clk   d   r    v  : q : q+
     ?     ?   1    ?  : ? : 0 ;  // reset holds q low
     ?     ?   (?0) ?  : ? : - ;  // release keeps the state
     ?     ?   (0x) ?  : 0 : 0 ;  // unknown reset, q already low
     ?     ?   (1x) ?  : 0 : 0 ;
     (01)  0   0    ?  : ? : 0 ;  // rising edge takes d
     (01)  1   0    ?  : ? : 1 ;
     (01)  0   x    ?  : ? : 0 ;  // d low: reset or not, q low
     (0x)  0   ?    ?  : 0 : 0 ;  // uncertain edge, q unchanged either way
     (0x)  1   0    ?  : 1 : 1 ;
     (x1)  0   ?    ?  : 0 : 0 ;
     (x1)  1   0    ?  : 1 : 1 ;
     (?0)  ?   ?    ?  : ? : - ;  // falling edge: no change
     (1x)  ?   ?    ?  : ? : - ;
     ?     *   ?    ?  : ? : - ;  // d alone: no change
     ?     ?   ?    *  : ? : x ;  // timing violation
  endtable
endprimitive
`endif

`celldefine
module axle_lsdfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
  reg notifier;
  wire delayed_CLK, delayed_D, delayed_RESET_B;
  wire iq, rst;

  not (rst, delayed_RESET_B);
  axle_udp_dff_rst state (iq, delayed_CLK, delayed_D, rst, notifier);
  buf (Q, iq);
  not (Q_N, iq);

  specify
    // CLK->Q (rise, fall), CLK->Q_N (rise, fall); RESET_B->Q fall and
    // RESET_B->Q_N rise (the other entry of each pair never occurs and
    // repeats the one that does)
    (posedge CLK => (Q : D)) = (0.198, 0.228);
    (posedge CLK => (Q_N : D)) = (0.267, 0.232);
    (negedge RESET_B => (Q : 1'b0)) = (0.160, 0.160);
    (negedge RESET_B => (Q_N : 1'b0)) = (0.192, 0.192);
    $setuphold (posedge CLK, posedge D, 0.750, -0.650, notifier,,, delayed_CLK, delayed_D);
    $setuphold (posedge CLK, negedge D, 0.850, -0.750, notifier,,, delayed_CLK, delayed_D);
    $recrem (posedge RESET_B, posedge CLK, 0.000, 0.050, notifier,,, delayed_RESET_B, delayed_CLK);
    $width (negedge RESET_B, 0.175, 0, notifier);
    $width (posedge CLK, 0.150, 0, notifier);
    $width (negedge CLK, 0.150, 0, notifier);
  endspecify
endmodule
`endcelldefine
