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

KLU and the XSPICE stand-ins
----------------------------

With KLU, the lane on behavioural stand-ins aborted at once with "out of memory". The XSPICE
digital models do not run under KLU here. The lane of transistors runs under KLU (at a 1 ps
step, 1.30 CPU s a bit against 1.50 with the default solver, same eye within 0.2 mV), so the
lane deck uses it, and the bring-up script, which runs stand-ins, keeps the default solver.

Tail current short at ss
------------------------

The driver's tails are unit devices of nmos_lvt with 2 fins for 50 µA, mirrored from a replica
in the bias block. At ss the unit cannot carry 50 µA at the tail's drain voltage (0.15 to 0.25 V)
with any gate voltage below the supply, so the replica drives vbn to 0.888 V, above the
0.665 V supply, and the sum is 7.08 mA, 11.6% short of 8 mA against a budget of 5%. At tt and ff
the sum is 7.87 and 7.83 mA (unit testbenches bias_corners_tt, _ff and _ss).

1. Replica with its pair's gate tied to vdd: 7.48 to 8.52 mA at tt, depending on fin count, too
   sensitive to the pair's size.
2. Replica with the pair's gate at the mux high level through a divider: as above, 7.08 mA at ss.
3. Units of 4 fins for 50 µA (6 for 75 µA): 8.10, 8.25 and 8.03 mA at tt, ss and ff, but the
   stack's output resistance falls, so the low side reads 41.0 Ω at ss against the 45 Ω floor, and
   vbn moves for the CML tails too. Not taken into the lane yet.

The lane at ss still carries PRBS7 with the short tail current. The row stays open as bias_ss in
signoff/pending.

CML mux output levels
---------------------

The mux was to sit at about 0.55 V high and 0.25 V low. With the data and select pairs as wide
as 128 and 160 fins, the stack still leaves its low level near 0.2 V, and keeping 0.3 V of swing
at ss then needs 0.37 V at tt. The chosen sizes give 0.573 V and 0.198 V at tt, and 0.546 V and
0.225 V (0.321 V of swing) at ss (unit testbenches cml_mux_tt and cml_mux_ss). The lane carries
PRBS7 with those levels at tt, ss and ff. Whether every driver pair stays saturated at ss has
not been checked yet.

DCC step size
-------------

The switched capacitors were sized for 0.5 ps steps about trim 32 at tt, and there they give
0.50 ps. Away from 32 the steps grow to 0.75 ps (trim 1 to 2), and at ss every step is about
twice as large (0.83 and 1.15 ps about 32), because the weak device that charges the trimmed
node slows with the corner (unit testbenches dcc and dcc_ss).

1. Each capacitor fitted over three passes: bits within 2% of binary about trim 32 at tt.
2. The rising-edge trim node fed into a balanced inverter in place of a skewed one: two
   negative steps removed, largest step 1.08 down to 0.75 ps at tt.

The ui_mismatch rows need the DCC loop and stay pending, and the step is kept in mind there.

Recovered singular matrices
---------------------------

ngspice reports a singular matrix at the internal thermal node of a device while it steps gmin
for the operating point of the TSPC dividers, the DCC and the comparator, and then completes the
operating point. The lane and scripts/spicerun fail on a failed operating point, an abort, an
error or a short table, and no longer on the recovered warning. A run whose gmin and source
stepping both fail still fails.

Stand-in serialiser and the real dividers
-----------------------------------------

In bring-up, the lane failed (30 of 127 bits wrong) once the real dividers replaced their
stand-ins while ser8to2 was still behavioural. The stand-in decoded the even and odd streams
from the levels of ck4 and ck2 and sampled them on the falling edge of ck8, 62.5 ps after the
rising edge. The stand-in dividers switched 12 ps after their clock, the TSPC dividers 41 ps
(tt), so ck2 reached the decoder 83 ps after the rising edge of ck8, after the sample. The
stand-in now samples the decoded streams on the next rising edge of ck8, a whole period after
they were decoded. The transistor ser8to2 retimes on the falling edge of ck4 and did not have
the fault.

Lane CPU time over its aim
--------------------------

The lane aims at 1.5 CPU s a bit. With a largest time step of 1 ps it took 1.30 to 1.96 s a bit
under KLU, depending on how many other lanes shared the machine (1.79, 1.70 and 1.96 at tt, ss
and ff in a CI run with three lanes at once). With 2 ps, each lane run beside three to four
others, the figures were (tt at 1 ps from the run with the dividers in state 1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye height at 1 ps, 2 ps (mVppd)
     - Eye width at 1 ps, 2 ps (UI)
     - CPU s a bit at 1 ps, 2 ps
   * - tt
     - 80.45, 80.10
     - 0.835, 0.835
     - 1.74, 1.18
   * - ss
     - 65.85, 65.04
     - 0.800, 0.795
     - 1.78, 1.14
   * - ff
     - 81.77, 81.16
     - 0.845, 0.840
     - 1.96 (CI run), 1.51

Every run had 0 errors of 127. The lane now steps at 2 ps at most, which moves the eye height by
1.2% or less.

Model characterisation time
---------------------------

The first characterisation ran each of the 64 DCC trims as its own transient with its own
operating point (7 CPU s a trim at tt) and each code current as its own operating point (75 CPU s
for 33 of them). The trims are now PWL inputs behind bench inverters in one transient, and eleven
driver chains, one a code bit, share one operating point and a dc sweep of the tap data (22 s).
The characterisation still takes 110 to 160 CPU s a corner against an aim of 100 s, mostly in the
DCC sweep (about 45 s) and the comparator's transients, each of which needs gmin stepping.

DCC trims measured too soon
---------------------------

With the trim changed every two periods of the sweep, the measured period overlapped the next
change and the table was not monotonic at tt (trim 39 read 1.4 ps between 7.7 and 8.7 ps). Each
trim now holds 3.25 periods and is measured from 200 ps after its change. The open switches'
floating plates still remember earlier trims at ss, which moves the table by up to about 1 ps at
the large carries.

Comparator search range at ss
-----------------------------

A search of the comparator's trip point over ±100 mV failed at ss, where the trip at ost 0 is
-102 mV. It now spans ±160 mV in nine steps.

Detector fit in seconds
-----------------------

The two-pole fit of the detector's step, with its parameters in seconds, returned a gain of 0.895
on a clean 0.9 response and poles of 5.57 and 3.91 ns. Fitted in nanoseconds, the poles are 7.06
and 2.72 ns at tt.

Far-end step from the ac sweep
------------------------------

The band-limited impulse of the channel's .ac rings before time zero, which wraps to the end of
the record. Leaving it out cost 1.8% of the dc level of an RC test response, so that part is now
kept.

Far-end sampling phase
----------------------

With the far end sampling halfway between the main pulse's half-height points, sign-sign LMS drove
pre to 15 and post to 37 at tt. The far end now samples at the pulse peak, and LMS finds pre 7 to 9
and post 44 to 45, next to the peak-distortion optimum of pre 7 and post 45.

Planted logic fault not caught
------------------------------

The first planted logic fault checked an increment of post against the room left for pre (a sum of
at most 137 in place of 138). The logic bench did not catch it: with pre at 15 the sum is always
odd, so both checks refuse the same increments. The fault kept is a different slip, adding 3 for
each step of post to the running sum, which the increments case catches.

Logic timing at 2 GHz, slow corner
----------------------------------

This is a rough check ahead of the OpenROAD flow: tx_core synthesised with Yosys and abc -D 500
onto the kit's slow NLDM cells, then OpenROAD's repair_design and repair_timing, unplaced, with an
ideal clock and no wires.

1. The first RTL, with a single-cycle coefficient handler and combinational step results: worst
   setup slack -203 ps with RVT cells, -7.7 ps with LVT cells, met with SLVT cells.
2. The handler's limit flags precomputed, still applied in one cycle: -283 ps RVT and -58 ps LVT,
   since abc merged the sum adders behind the decision.
3. Requests decided and applied in two cycles, the calibration results, the PRBS word and the
   pattern select registered: -34 ps RVT, +5.6 ps LVT and +40 ps SLVT.

RVT cells still miss 2 GHz at the slow corner, and LVT leaves less than the 5% derate (25 ps). The
flow rows stay pending with the flow.
