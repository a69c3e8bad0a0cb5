* urvary @TITLE@
* -----------------------------------------------------------------------------
* latch.sp: positive latch, gate and data arcs
* -----------------------------------------------------------------------------

.include "@MODELS@"
.include "@NETLIST@"
@OPTIONS@
.temp @TEMP@

* ------------------------------------------------------------ parameters ---
.param vdd  = @VDD@
.param fast = @FAST@
.param cl   = 1f
.param trg  = 0.1n   tg1 = 2n    tgf = 4n    tg2 = 6n    tgf2 = 1
.param trd  = 0.1n   td1 = 1n    td2 = 5n    tinit = 0.2n

* The gate opens first with D low so that the latch starts at Q = 0.
* ------------------------------------------------------------- stimulus ---
vpwr  vpwr 0 {vdd}
vgnd  vgnd 0 0
vgate gate 0 pwl(0 {vdd} {tinit} {vdd} {tinit+fast} 0 {tg1} 0 {tg1+trg} {vdd} {tgf} {vdd}
+                {tgf+trg} 0 {tg2} 0 {tg2+trg} {vdd} {tgf2} {vdd} {tgf2+fast} 0)
vd    d    0 pwl(0 0 {td1} 0 {td1+trd} {vdd} {td2} {vdd} {td2+trd} 0)

* ---------------------------------------------------------------- device ---
xdut @PORTS@ @CELL@
cload q 0 {cl}

.control
@POINTS@
.endc
.end
