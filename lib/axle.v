// axle_lsup_1: level shifter, X = A (A in the VDDL domain, X in the VDD domain).
// Behavioural model; delays are the Liberty cell_rise / cell_fall of
// axle_typ_1p20V_25C.lib at input transition 0.0966 ns, load 0.0234 pF
// (table index 1,1).
`timescale 1ns/1ps
`celldefine
module axle_lsup_1 (
`ifdef USE_POWER_PINS
	VDD, VDDL, VSS,
`endif
	X, A);

	output X;
	input A;
`ifdef USE_POWER_PINS
	input VDD, VDDL, VSS;
	wire powered = (VDD === 1'b1) && (VDDL === 1'b1) && (VSS === 1'b0);
	assign X = powered ? A : 1'bx;
`else
	assign X = A;
`endif

	specify
		(A => X) = (1.1471, 1.38476);
	endspecify

endmodule
`endcelldefine

// axle_lsup_4: level shifter, X = A (A in the VDDL domain, X in the VDD domain).
// Behavioural model; delays are the Liberty cell_rise / cell_fall of
// axle_typ_1p20V_25C.lib at input transition 0.0966 ns, load 0.0936 pF
// (table index 1,1).
`timescale 1ns/1ps
`celldefine
module axle_lsup_4 (
`ifdef USE_POWER_PINS
	VDD, VDDL, VSS,
`endif
	X, A);

	output X;
	input A;
`ifdef USE_POWER_PINS
	input VDD, VDDL, VSS;
	wire powered = (VDD === 1'b1) && (VDDL === 1'b1) && (VSS === 1'b0);
	assign X = powered ? A : 1'bx;
`else
	assign X = A;
`endif

	specify
		(A => X) = (1.2532, 1.48707);
	endspecify

endmodule
`endcelldefine
