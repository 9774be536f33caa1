Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from the schematic at tt
unless an entry says otherwise.

Stand-in divider stuck low
--------------------------

The behavioural divider used during bring-up never toggled. XSPICE's adc_bridge delays an
input change by 1 ns unless told otherwise, so every 62.5 ps clock pulse was swallowed. The
bridges now set rise_delay and fall_delay to 1 ps.

Stand-in lane stopped on a time step
------------------------------------

The lane on behavioural stand-ins stopped with "timestep too small" at 3.8 ns, and with Gear
integration alone at 10 ns, both times on a data source feeding a bench inverter. The lane deck
now runs Gear integration with reltol 3e-3, abstol 1e-10 A and chgtol 1e-16 C, and the same lane
then ran to its end.
