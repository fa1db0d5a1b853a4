GALE equivalent pin capacitance {{cell}} {{pin}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{pin_slew}} t1=0.1n t2={{equivalent_t2}} {{levels}}

{{supplies}}
* An inverting driver ({{driver}}) drives the pin under test, whose output carries a fanout of the kit's inverters.
VDRIVE DIN 0 PWL(0 {vdd} {t1} {vdd} {t1+slew/{{ramp_share}}} 0 {t2} 0 {t2+slew/{{ramp_share}}} {vdd})
{{driver_sides}}
{{driver_pin}}
{{sources}}
XDUT {{ports}} {{cell}}
{{fanout}}
* The same driver on a plain capacitor, for the capacitor that gives it the same delays.
{{driver_ref}}
CREF REF 0 1f
* A second copy of the pin's cell with the same fanout, driven through an ideal buffer by the capacitor's
* edge, for the capacitor that gives the same delay to the cell's output (a pin that switches it: the two
* crossings of the output are measured, else the line carries 0 0).
EREF RIN 0 REF 0 1
XCOPY {{copy_ports}} {{cell}}
{{copy_fanout}}

.control
set num_threads=1
tran 1p {{equivalent_stop}} 0 {{equivalent_cap}}
meas tran drise trig v(DIN) val={{vin_fall}} fall=1 targ v({{pin}}) val={{vout_rise}} rise=1
meas tran dfall trig v(DIN) val={{vin_rise}} rise=1 targ v({{pin}}) val={{vout_fall}} fall=1
{{stage_meas_dut}}
echo "GALE 0 0 $&drise $&dfall {{stage_echo}}"
destroy all
foreach c {{caps}}
  alter @CREF[capacitance] = $c
  tran 1p {{equivalent_stop}} 0 {{equivalent_cap}}
  meas tran drise trig v(DIN) val={{vin_fall}} fall=1 targ v(REF) val={{vout_rise}} rise=1
  meas tran dfall trig v(DIN) val={{vin_rise}} rise=1 targ v(REF) val={{vout_fall}} fall=1
{{stage_meas_copy}}
  echo "GALE 1 $c $&drise $&dfall {{stage_echo}}"
  destroy all
end
echo "GALE done"
quit
.endc
.end
