* urvary @TITLE@
* -----------------------------------------------------------------------------
* flop_reset.sp: flop with active-low reset, clocked and clear arcs
* -----------------------------------------------------------------------------

.include "@MODELS@"
.include "@NETLIST@"
@OPTIONS@
.temp @TEMP@

* ------------------------------------------------------------ parameters ---
.param vdd  = @VDD@
.param fast = @FAST@
.param cl   = 1f
.param trc  = 0.1n   tc1 = 2n    tcf = 4n    tc2 = 6n
.param trr  = 0.1n   trst = 1    tinit = 0.2n
.param td1  = 1n     td2 = 5n

* ------------------------------------------------------------- stimulus ---
vpwr  vpwr    0 {vdd}
vgnd  vgnd    0 0
vclk  clk     0 pwl(0 0 {tc1} 0 {tc1+trc} {vdd} {tcf} {vdd} {tcf+trc} 0 {tc2} 0 {tc2+trc} {vdd})
vrst  reset_b 0 pwl(0 0 {tinit} 0 {tinit+fast} {vdd} {trst} {vdd} {trst+trr} 0)
vd    d       0 pwl(0 0 {td1} 0 {td1+fast} {vdd} {td2} {vdd} {td2+fast} 0)

* ---------------------------------------------------------------- device ---
xdut @PORTS@ @CELL@
cload q 0 {cl}

.control
@POINTS@
.endc
.end
