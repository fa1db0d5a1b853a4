import re
import sys

# CharLib 1.0.0 expects its own fork of PySpice, which this runner stands in for on PySpice 1.5 from PyPI in
# two places. PySpice 1.5 leaves the .meas results out of the analysis, so they are taken from the lines that
# ngspice prints after each run. It also fails a command on any line that ngspice writes to stderr, where
# ngspice 45 puts notes such as "Starting dynamic gmin stepping", so a command whose stderr holds only notes
# and warnings passes.

from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator

command = NgSpiceShared.exec_command


def command_past_notes(self, text, join_lines=True):
    try:
        return command(self, text, join_lines)
    except NgSpiceCommandError:
        notes = all(line.startswith(("Note:", "Warning:")) for line in self._stderr if line.strip())
        if not notes or self._error_in_stdout:
            raise
        return self.stdout if join_lines else self._stdout


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")

run = NgSpiceShared.run


def run_and_keep(self, background=False):
    result = run(self, background)
    self.measures = {}
    for line in self._stdout:
        match = MEASURE.match(line)
        if match:
            self.measures[match.group(1).lower()] = float(match.group(2))
    return result


simulate = NgSpiceSharedCircuitSimulator._run


def simulate_with_measures(self, analysis_method, *args, **kwargs):
    analysis = simulate(self, analysis_method, *args, **kwargs)
    analysis._internal_parameters.update(getattr(self._ngspice_shared, "measures", {}))
    return analysis


NgSpiceShared.exec_command = command_past_notes
NgSpiceShared.run = run_and_keep
NgSpiceSharedCircuitSimulator._run = simulate_with_measures

from charlib.characterizer.run import main

sys.exit(main())
