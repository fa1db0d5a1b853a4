GALE output capacitance by RC charging {{cell}} {{output}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=1p t1=0.1n t2=1 rcharge={{rcharge}} {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
* A step through a known resistor charges the output; the time to 1 - 1/e of the swing is R times C.
VSTEP STEP 0 PWL(0 0 0.1n 0 0.101n {vdd})
RCHARGE STEP {{output}} {rcharge}

.control
set num_threads=1
tran 0.1p 2n 0 0.5p
meas tran tau when v({{output}})={{v_tau}} rise=1
echo "GALE $&tau"
echo "GALE done"
quit
.endc
.end
