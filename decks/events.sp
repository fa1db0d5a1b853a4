GALE events {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}

{{supplies}}
{{sources}}
{{instances}}

.control
set num_threads=1
*VECTOR BEGIN
* event {{event}}
{{alter}}
tran 10p {{tstop}} 0 {{tcap}}
{{measures}}
destroy all
*VECTOR END
echo "GALE done"
quit
.endc
.end
