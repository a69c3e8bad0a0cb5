* urvary @TITLE@
* -----------------------------------------------------------------------------
* pin_cap.sp: input capacitance by charge over swing
* -----------------------------------------------------------------------------

.include "@MODELS@"
.include "@NETLIST@"
@OPTIONS@
.temp @TEMP@

* ------------------------------------------------------------ parameters ---
.param vdd = @VDD@
.param tr  = @RAMP@

* ------------------------------------------------------------- stimulus ---
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
@SOURCES@

* ---------------------------------------------------------------- device ---
xdut @PORTS@ @CELL@
@LOAD@

.control
@POINTS@
.endc
.end
