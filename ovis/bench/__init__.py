"""An independent re-simulation bench for the Liberty entries.

It shares with the characterizer (ovis.characterize, ovis.signoff.ngspice)
only the extracted netlist and the kit's models. Everything else is its own:
the corner is read from the corner's name, the DUT's ports from the netlist,
the model lines from the kit's combined/continuous folder, the thresholds
from the Liberty being checked; the stimulus, the ngspice deck, the
measurement (waveforms written with `wrdata`, crossings and charge
integrals computed here in Python), the sensitizing states (brute force
over legal vectors) and the table lookup (bilinear) are written here.

    spice    corner, models, DUT ports, one ngspice session per cell/corner
    wave     crossings, slews and charge integrals on sampled waveforms
    lookup   bilinear and linear interpolation of Liberty tables
    logic    legal vectors, sensitizing and output-still states, `when` text
    probe    stimulus and measurement of input edges and DC states
    check    which entries to check where, tolerances, findings
    figures  the figures the reports quote, simulated or looked up

Supply energy is VPWR and VPB together (one source per probe, as a tap ties
them): the convention of the Liberty writer's module doc.
"""
from .check import Finding, check_cell, judge, simulate_cell  # noqa: F401
