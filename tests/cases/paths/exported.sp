* Path from stage0/Q v to latch0/D v
.include "models_tt.spice"
.include "path_1.subckt"
.tran 1e-13 3.1e-08

.print tran v(clk) v(stage0/CLK) v(stage0/Q) v(latch0/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+8.750e-10 0.000e+00
+1.125e-09 1.800e+00
+5.875e-09 1.800e+00
+6.125e-09 0.000e+00
+1.088e-08 0.000e+00
+1.113e-08 1.800e+00
+1.587e-08 1.800e+00
+1.613e-08 0.000e+00
+2.087e-08 0.000e+00
+2.113e-08 1.800e+00
+2.587e-08 1.800e+00
+2.613e-08 0.000e+00
+3.100e-08 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk stage0/CLK stage1
xstage2 stage0/CLK stage0/Q latch0/D stage2

***************
* Stage subckts
***************

.subckt stage1 clk stage0/CLK
* Net clk
* Net has no parasitics.
R1 clk latch0/GATE 1.000e-04
R2 clk latch3/GATE 1.000e-04
R3 clk stage0/CLK 1.000e-04
R4 clk stage1/CLK 1.000e-04
R5 clk sync0/CLK 1.000e-04
R6 clk sync1/CLK 1.000e-04
.ends

.subckt stage2 stage0/CLK stage0/Q latch0/D
* Gate stage0 CLK -> Q
xstage0 stage0/CLK stage0/D stage0/RESET_B stage0/VGND stage0/VNB stage0/VPB stage0/VPWR stage0/Q sky130_fd_sc_hd__dfrtp_4
v1 stage0/D 0 0.000
v2 stage0/RESET_B 0 0.000
v3 stage0/VGND 0 0.000
v4 stage0/VNB 0 0.000
v5 stage0/VPB 0 1.800
v6 stage0/VPWR 0 1.800

* Load pins
xstage1 stage1/CLK stage1/D stage1/RESET_B stage1/VGND stage1/VNB stage1/VPB stage1/VPWR stage1/Q sky130_fd_sc_hd__dfrtp_4
v7 stage1/CLK 0 0.000
v8 stage1/RESET_B 0 0.000
v9 stage1/VGND 0 0.000
v10 stage1/VNB 0 0.000
v11 stage1/VPB 0 1.800
v12 stage1/VPWR 0 1.800

* Net s0
* Net has no parasitics.
R1 stage0/Q latch0/D 1.000e-04
R2 stage0/Q stage1/D 1.000e-04
.ends

.end
