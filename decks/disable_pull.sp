GALE disable delay under a pull resistor {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} t1=0.1n t2=1 {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
* Second measure of one disable entry: a resistor to the hold level replaces the hold source. It is small
* enough that the output stays near the opposite rail and the driver in saturation, as in disable.sp. The
* drop across it follows the driver current, so the delay ends where that drop falls to the same share as
* the hold current does. The output capacitance adds an RC lag, which Bench.disable_by_pull subtracts.
VPULL PULL 0 {{vpull}}
RPULL {{output}} PULL {{rpull}}

.control
set num_threads=1
tran 0.1p 2n 0 0.5p
meas tran v0 find v({{output}}) at=0.1n
meas tran tin when v({{input}})={{vin}} rise=1
* The drop rings back after its first crossing, as the hold current does, so the last crossing is taken.
let vmove = {{vpull}} + {{remain}} * (v0 - {{vpull}})
meas tran tmove when v({{output}})=$&vmove cross=last
let d1 = tmove - tin
echo "GALE $&v0 $&d1"
echo "GALE done"
quit
.endc
.end
