.. ============================================================================
.. design_review.rst        design review findings and their coverage
.. ============================================================================

=============
Design review
=============

This document holds the findings of "Design review of the VGA plan" on the
plan "cistern-cells architecture". Each finding is given with its failing case,
its severity, the fix taken into the design and the test or run of this
project that covers it. The status shows whether that test or run exists yet.
The figures of the runs stand in the datasheets' tables, which this document
names rather than repeats.


1. Findings of the first review
===============================

The findings are listed below, in the order of the design review of the VGA
plan. At this stage the primitives, the netlist step, the VGA's four
sub-blocks and the VGA's top cell with its ac, op, start-up,
large-signal and noise benches are built, and every finding is covered.
R2's overload case runs in the crossings study (section 7).

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 22 23 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - R1
     - At slow_cold the reference filter node charges only through its
       pseudo-resistor, which passes about 5e-17 A at 0.5 V. Its 10 pF
       takes about 1.5 hours to reach the 1.0 V the input pair needs.
     - serious
     - The `rst` input closes a switch across each pseudo-resistor during
       power-up (cistern-cells architecture, section 5.1 Operation). The
       plan's nfet switch is a pfet in vga_array and vga_vcm, so that no
       junction on `sum` or `vp` faces vss (T1).
     - tran bench, startup row (settle_mv at most 50 mV) at every corner
     - covered: the pseudo-resistor primitive carries a reset nfet or
       pfet (pseudo_1x4_rst and edge_pseudo_min pass LVS with the nfet),
       and benches/pseudo.sp reads over 1e6 GOhm at slow_cold, consistent
       with the finding. vga_vcm's reset pfet charges `vp` to its tap
       within row vcm_charge (doc/vga.md, section 4.3). On the top cell,
       benches/vga_tran.sp ramps the supply with `rst` high and holds
       row startup at every corner (doc/vga.md, section 7.2).
   * - R2
     - After power-up or an overload, `out` returns to vp only as C_f
       discharges through the feedback pseudo-resistor. At slow_cold it is
       still 0.68 V above vp after 1 s, which clips a 41 mV input at
       code 15.
     - serious
     - The same reset switch is placed across C_f.
     - tran bench, startup row, and an overload case (code 15, 150 mV
       input followed by 10 mV) in the crossing study
     - covered: the reset switch exists in the pseudo-resistor
       primitive (see R1), and vga_array's feedback element discharges C_f
       from 1 V to 10 mV within row array_discharge (doc/vga.md, section
       3.3). The startup row holds at every corner (see R1). The
       overload case of ``make crossings`` (section 7) leaves `out` a few
       to a few tens of millivolts off its level, which the pseudo-resistor
       does not restore within the run, so an overload is cleared by
       holding `rst` high (doc/vga.md, section 6.1).
   * - R3
     - A bypass capacitor on a `vcm` pin leaks (about 5 GOhm for a 100 nF
       X7R part), and the whole leakage flows through the reference
       pseudo-resistor. The node settles 0.7 V low at tt and below the
       input range at slow_cold.
     - serious
     - There is no `vcm` pin. The filtered node `vp` is internal and
       carries a label only (cistern-cells architecture, section 5.3
       Sub-blocks).
     - op bench prints v(vp) - vdd/2 at every corner
     - covered: `vp` is a port of vga_vcm alone, which the top cell wires
       to the op-amp and labels only (tests/test_vga.py,
       test_pins_are_the_plans_and_sum_and_vp_only_labels). The top
       cell's op bench holds v(vp) within 20 mV of its designed tap of
       0.45 vdd at every code and corner (row op_vp_dc, doc/vga.md,
       section 6.4), and the loop's DC bench does the same on the
       sub-blocks (row loop_vp_dc, section 5.3).
   * - R4
     - Pseudo-resistor wells tied to VDD push junction current into `vp`
       and `sum` (ngspice's gmin alone gives 1.65 pA). Both nodes drift
       towards VDD and the input pair saturates.
     - serious
     - Each pseudo-resistor sits in an n-well of its own, tied to its
       low-impedance end. Section 2.1 below shows a large-signal limit of
       this fix.
     - op bench prints v(vp) - vdd/2 and v(out) - v(vp), and LVS shows
       the well nets
     - covered: the pseudo-resistor's well is a port of its own,
       strapped by its n+ ring, and LVS in ``signoff run
       signoff/primitives.toml`` holds it apart on all three signed-off
       elements. In vga_array every feedback stage's well is tied to its
       middle node (chosen on the swing bench, section 2.1) and none to
       vdd, held by tests/test_input_array.py
       (test_each_feedback_stage_has_its_well_on_its_middle_node,
       test_no_junction_on_sum_faces_a_rail) and by LVS of vga_array in
       ``signoff run signoff/vga.toml``. vga_vcm's pseudo-resistor and
       reset share a well on the divider tap (tests/test_vcm.py,
       test_no_junction_on_vp_faces_a_rail). The loop's DC rows hold
       v(vp) and v(out) - v(vp) within 20 mV (loop_vp_dc and loop_out_dc,
       doc/vga.md, section 5.3), and the fault loop_well_at_vdd, which
       ties the first feedback stage's well to vdd, fails loop_out_dc
       (section 6.8). The top cell's op bench holds them at every code
       (op_vp_dc and op_out_dc, section 6.4).
   * - R5
     - The floating-terminal fault changes the layout, after which only
       nets labelled in the top cell can be probed. A deck that reads
       v(sum) would stop ngspice and void the run, which does not count as
       a catch.
     - serious
     - `sum` and `vp` are labelled on metal in the top cell, and the loop
       gain is taken from `in` and `out` alone.
     - the [[fault]] entry for the floating passive terminal, which must
       fail spec:fh_spread
     - covered: the fault floating_plate in signoff/vga.toml fails
       fh_spread (doc/vga.md, section 6.8), and the ac bench
       probes `sum` and `vp` by their top-cell labels on the fault's own
       extracted netlist
   * - R6
     - By default xschem writes the top cell as a comment (`**.subckt`),
       so LVS gets no port list for any cell.
     - moderate
     - The netlist step sets top_is_subckt and fails when the netlist has
       no `.subckt` line for the cell (cistern-cells architecture,
       section 2 Flow).
     - unit test tests/test_xschem.py (the netlist step refuses a netlist
       without a `.subckt` line, and top_is_subckt is set), and LVS in
       ``signoff run signoff/primitives.toml``
     - covered
   * - R7
     - GB taken as A0 times the open-loop corner reads 0.69 of the true
       value when the sweep reaches below f_L', where the feedback factor
       approaches 1 and the op-amp's common-mode gain distorts A.
       fh_over_gb then reads 1.77 and fails a correct design.
     - moderate
     - GB is taken as abs(A(20 kHz)) x 20 kHz (cistern-cells
       architecture, section 6 Benches and figures).
     - hand calculation of gm1 / (2 pi C_c) compared with the bench's GB
       at tt
     - covered: benches/vga_opamp.sp prints gb_mhz as abs(A(20 kHz))
       x 20 kHz at every VGA corner (row opamp_gb, doc/vga_opamp.md,
       section 7), and tests/test_blocks.py compares it at tt with
       gm1 / (2 pi C_c) from the operating point, held within 20%. The
       VGA's ac bench takes GB the same way at every code, and
       fh_over_gb holds its 0.8 to 1.6 (doc/vga.md, section 6.4).
   * - R8
     - At code 15 the four signal switches are fully-on nfet_g5v0d10v5,
       for which the PDK's .noise reads low or nan. The thermal noise
       alone is 16 to 20 nV/rtHz and flicker adds about 50 nV/rtHz at
       10 kHz, so a low reading would report the stretch row as met.
     - moderate
     - The noise bench prints each device's contribution, adds 4kT R_on
       for every conducting switch and reports the row unmet where a term
       is negative or nan. The noise budget is written into
       cistern-cells architecture (section 5.4 Sizing budget).
     - noise bench, and a hand calculation of the switch term
     - covered: the noise bench (benches/vga_noise.sp, run by
       cistern_cells.noise in ``signoff run signoff/vga.toml``) prints
       every transistor's term at code 15 and 10 kHz, replaces the channel
       term of each of the 95 zero-bias transistors by 4kT gds through a
       probe across it, and prints vn_in_nv unmet where a term stays
       negative or not a number (doc/vga.md, section 7.5). The switch
       terms are set against 4kT r_ch / 15 in doc/vga.md, section 7.6,
       and tests/test_noise.py runs the command on a single kit switch.
       The pfet input pair was chosen on benches/pair_choice.sp
       (doc/vga_opamp.md, section 4).
   * - R9
     - A floating 1-unit plate raises f_H' by about 8% at even codes and
       passes every row (a spread of 7.8% against the 10% limit). The 1.0
       to 1.45 factor on f_H' was also credited to "An Op-amp Approach
       for Bandpass VGAs with Constant Bandwidth", which gives
       f_H' = beta GB with no factor.
     - moderate
     - The 8-unit patch stays the specification's gate. The project's own
       row fh_spread_tight holds the spread at 3%, which the VGA clears by
       a wide margin and the 1-unit patch fails. The factor is credited to
       the project's own two-pole analysis.
     - faults floating_plate and floating_unit_plate in
       ``signoff run signoff/vga.toml``
     - covered: floating_plate (8 units) fails fh_spread, and
       floating_unit_plate fails fh_spread_tight (doc/vga.md, section
       6.8).
   * - R10
     - The lowest f_H' (about 270 kHz) is at high passives and 125 C,
       because res_high_po has a positive tc1, and cistern-cells
       architecture had no corner there.
     - moderate
     - slow_hot (ss, 3.0 V, 125 C, high R and C) is added to the VGA's
       locked corners (cistern-cells architecture, section 7
       Specification and corners).
     - ``signoff run signoff/vga.toml`` at slow_hot
     - covered: the op-amp's rows run at slow_hot. With the
       constant-gm bias the lowest GB is at slow_cold, where the weakly
       inverted bias current is lowest (doc/vga_opamp.md, section 7). The
       VGA's ac rows run at slow_hot too, and the lowest f_H' is at
       slow_cold (doc/vga.md, section 6.4).
   * - R11
     - Finite loop gain takes about 0.2% of the gain error at A0 = 80 dB,
       not 0.1%. At 10 kHz the error is 1/(beta A0) + 1/(2 abs(T)^2) with
       abs(T) about 31, which is 0.16% + 0.05%. Below about 62 dB the
       first term uses up what the 3.5% budget leaves.
     - minor
     - The budget is corrected, and A0 must stay above about 62 dB at every
       corner (cistern-cells architecture, section 5.4 Sizing budget).
     - row opamp_a0 on the op-amp bench
     - covered: benches/vga_opamp.sp prints a0_db at every VGA corner, and
       row opamp_a0 holds it at 62 dB or more (doc/vga_opamp.md, section
       7). The VGA's ac bench prints it at every code (doc/vga.md, section
       6.4).


2. Cases from the second review
===============================

Three further cases were found by reading cistern-cells architecture, each with a hand
calculation, before the parts involved were built. The rules they set apply to
those parts, and the status column names the runs that now cover them. The
cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 40 32 20

   * - section
     - case
     - part
     - status
   * - 2.1
     - well junction of the feedback pseudo-resistor conducts on normal
       output swings
     - pseudo-resistor string of the VGA's feedback element
     - covered: vga_array's element is four stages, each in its own
       well on its middle node (tests/test_input_array.py), with grading
       capacitors that share a 10 kHz swing among the stages
       (share_max_pct, doc/vga.md, section 3.3). The swing bench at code
       15, 70 mV and 10 kHz holds the mean output against its twin
       without signal and the distortion at every corner (rows
       swing_shift and swing_thd, doc/vga.md, section 7.2). It first
       failed, with the wells on each stage's end (section 2.1)
   * - 2.2
     - release of `rst` with a signal present stores an output offset
     - VGA array and reset sequencing
     - part covered: vga_array grounds every group while `rst` is high
       (rows array_plate_reset and array_plate_control, and the fault
       array_no_rst_gating, in signoff/vga.toml;
       tests/test_input_array.py,
       test_every_group_switch_is_gated_through_the_override), and the
       startup_signal bench, released on a 70 mV peak at code 15, holds
       row startup_signal at every corner (doc/vga.md, section 7.2)
   * - 2.3
     - output sink cannot slew a full-scale signal at the top of the
       passband
     - op-amp output stage
     - covered: the op-amp's slow edge is held by the row opamp_source
       (at least 36 uA, doc/vga_opamp.md, section 7), and the slew bench
       at code 15, 70 mV and 200 kHz holds the rows slew_amplitude and
       slew_thd at every corner (doc/vga.md, section 7.2)


2.1 Forward-biased well of the feedback pseudo-resistor
-------------------------------------------------------

The feedback pseudo-resistor's n-well is tied to `out` (the fix of R4), and
its p+ diffusion at `sum` stays at vp = 1.65 V with vdd at 3.3 V. At code 15
a 70 mV peak input at 10 kHz swings `out` by 15 x 70 mV = 1.05 V either side
of 1.65 V, from 0.60 V to 2.70 V. On each negative peak the junction from
`sum` to the well would be forward biased by up to 1.05 V. The diode draws
charge from `sum`, the op-amp restores `sum` by raising `out`, and the mean
output climbs until the positive peak clips near 3.3 V. The junction's
turn-on voltage falls with temperature, so the effect is worse at 125 C.

Every row that involves the feedback element is small-signal (the ac, op and
noise benches) or runs without an input signal (the startup row). The
junction is never forward biased in any of them, so every row passes.

No junction of the feedback element may see the whole output swing. One way
is several series devices in separate wells, each junction then seeing only a
fraction of the swing. The rule of R4 still holds, so no well may push current
into `sum` at rest. A transient at code 15 with a 70 mV peak input at 10 kHz
is run at every corner and prints the mean output and the distortion.

As first built, four stages with their wells on each stage's end towards
`out` kept every junction to a quarter of the swing or so, but at 125 C the
stages still rectified it. The mean output rose by 148.8 mV at slow_hot and
170.3 mV at fast_hot in 200 periods of the swing bench. At fast_hot the
shift grew from 3.0 to 11.3 to 170.3 mV for peaks of 17.5, 35 and 70 mV, as
a junction's exponential would (``signoff sim signoff/vga.toml swing`` on
that build, with ``--at amp=0.0175,0.035`` for the smaller peaks). With the
well on the end, the device that is off sees a forward body bias, and the
far end's junction conducts, only while that end is the higher, so a stage
conducts more one way than the other. Tying each well to its stage's middle
node makes the stage symmetric, and the same bench then holds row
swing_shift with a wide margin (doc/vga.md, section 7.2).


2.2 Reset released with a signal present
----------------------------------------

While `rst` is high, `sum` and `out` sit at vp, C_f holds no charge and the
15 pF of input capacitance at code 15 follows `in`. If `rst` falls when `in`
is at +70 mV, the charge for that instant is stored. As `in` returns to its
0 V DC level, the mean output settles 15 x 70 mV = 1.05 V above vp, at 2.70 V
with vdd at 3.3 V. The 1.05 V peak signal would then reach 3.75 V, so the
output clips. A release at -70 mV gives the same offset below vp and a
negative peak at -0.45 V. The offset decays only with the feedback
pseudo-resistor's time constant of seconds.

The startup row releases `rst` with no input signal, and every other row
measures DC or small-signal figures. None of them sees the charge stored at
release.

While `rst` is high, every input group is switched to VSS. The coded groups
are connected to `in` only after the feedback reset switch has opened, so the
stored charge matches the input's 0 V DC level. The startup testbench is
repeated at code 15 with a 70 mV peak signal present through the release.


2.3 Output slew at the top of the passband
------------------------------------------

At code 15 a 70 mV peak input at 200 kHz gives 1.05 V peak at `out`, and the
steepest slope is 2 pi x 200 kHz x 1.05 V = 1.32 V/us. The output node
carries the 22 pF load and about 1 pF through C_f, together about 23 pF. The
current of the Miller capacitor (C_c = 4 pF) also passes through the second
stage, because the gate of the second stage barely moves while the output
swings. On a falling edge only the NMOS sink pulls the node down. The load
and C_f alone need 23 pF x 1.32 V/us = 30 uA, and with C_c the sink needs
27 pF x 1.32 V/us = 36 uA. The planned sink of about 20 uA (cistern-cells
architecture, section 5.4 Sizing budget) gives 20 uA / 27 pF = 0.74 V/us, so a full-scale
signal slews above about 110 kHz. Leaving C_c out gives 0.87 V/us and about
130 kHz.

Every gain and bandwidth row (gain_err_db, fh_khz, fl_hz, fh_spread_pct,
pm_deg, fh_over_gb) is taken from a .ac analysis, which is linear and cannot
slew. No row drives a large signal near f_H'.

The second stage must sink at least 36 uA at every corner, which covers
(22 pF + 1 pF + C_c) x 1.32 V/us, and the 150 uA supply row allows it. A
transient at code 15 with a 70 mV peak input at 200 kHz and the 22 pF load is
run at every corner and prints the output amplitude and the distortion.

The op-amp as built has a pfet input pair, so its second stage is an nfet
that pulls `out` down and a pfet source that pulls it up at a fixed current
(doc/vga_opamp.md). The slow edge is the rising one, and the same 36 uA
applies to the source. The bench benches/vga_opamp.sp reads that current
on a second op-amp whose input is driven 0.2 V low and whose output is held
at vp; the row opamp_source holds it at 36 uA or more at every corner, with
C_c = 4.08 pF as built.


3. Generator review
===================

Each generator review draws parameter sets at random inside the documented
ranges, builds them and runs `signoff run` on DRC and LVS. The findings of
the first draw, and one found by the project's own wider draw with the same
method, are listed below.

The project's own draws are made with ``make draw SEED=N COUNT=K
KINDS="..."``, which writes the parameter sets with cistern_cells.draw from
the seed, builds them with ``cistern-cells build --from`` and judges them with
``signoff run --only drc,lvs,pex``. The bounds of each kind are the table at
the top of cistern_cells/draw.py. A set that its constructor refuses is drawn
again, and the count of such sets is printed. The draws made so far are
listed below, each rerun from its seed with that command. Draw 101 found G3.

.. list-table::
   :header-rows: 1
   :widths: 8 42 12 38

   * - seed
     - kinds and count
     - cells
     - result
   * - 101
     - mirror, pair, row, switch, pseudo, string and cap, 6 of each
     - 42
     - draw_switch_101_3 failed LVS (G3). All 42 pass DRC, LVS and
       extraction after the fix.
   * - 102
     - opamp, bias, input_array and vcm, 4 of each
     - 16
     - all pass DRC, LVS and extraction
   * - 103
     - mirror, pair, row, switch, pseudo, string and cap, 10 of each
     - 70
     - all pass DRC, LVS and extraction
   * - 104
     - opamp, bias, input_array and vcm, 6 of each
     - 24
     - all pass DRC, LVS and extraction
   * - 105
     - input_array, 8, after the grading array moved under the stack
     - 8
     - all pass DRC, LVS and extraction. Six of the eight put the grading
       array below the capacitor's bus wires, and two under the stack.

Earlier draws of the switch bank, pseudo-resistor, capacitor array, resistor
string, op-amp, bias, input array and mid-supply reference were made with
scripts that were not kept, so they cannot be rerun. The draws above take
their place.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covering test or run
   * - G1
     - 16 of 42 sets failed LVS: a device of another size than the
       schematic's, source and drain stubs left open with the substrate
       untied, and one n-well reported apart from the ring's. Every failing
       set had w or l on an odd multiple of 0.005 um, which the kit's
       generator draws 0.005 um larger and 0.005 um off its place. The
       n-well case did not fail again on the generator as it stood.
     - w and l must be multiples of 0.01 um, refused with a ValueError that
       names the size the kit would draw.
     - tests/test_primitives.py (each set refused, a size just past the
       grid), tests/test_layout.py (the kit's finger at each size), and the
       regression cells draw_mirror_1 to 8 and draw_pair_1 to 8 in
       signoff/primitives.toml
   * - G2
     - A random draw of 48 sets over the whole range (w up to 100 um, l up
       to 20 um, rows up to 66 fingers), made outside the project with the
       same method, passed LVS everywhere but failed Magic's DRC on 18 with
       a ring, at LU.2 and LU.3: diffusion more than 15 um from a tap
       contact in long rows and tall fingers. The ring was the only tap, and
       the tap-strip variant was refused past 14 um. The same draw after the
       fix, whose sets then took in tap-strip rows as well, passed DRC and
       LVS on all 48.
     - Tap columns between fingers, added until every diffusion lies
       within 14 um of a tap, at places mirrored about the row's centre.
       Rows are limited to 64 mirror fingers and 32 pair units.
     - tests/test_primitives.py (the reach of a 2/1 row against a hand
       calculation, columns for each row, every signed-off cell within
       reach), and the edge cells
       edge_mirror_n_row, edge_pair_p_row, edge_mirror_p_finger and
       edge_pair_n_finger in signoff/primitives.toml
   * - G3
     - Draw 101: a switch bank of one bit and one finger a unit
       (draw_switch_101_3) failed LVS. Its signal switch is a single
       finger, so the `in` track is one via long, and the port label,
       placed 0.6 um in from the track's west end, lay past its east end.
       The port never reached the switch.
     - A west label is placed no further in than the middle of its track.
     - tests/test_switch.py (every port label of a one-finger bank lies on
       its metal), and the regression cell draw_switch_1 in
       signoff/primitives.toml


4. The project's own checks
===========================

cistern-cells architecture names two checks outside signoff, the
guard-ring check and the crossing study, and one fault that only the first
can catch. Their state is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - check
     - what it guards
     - covering test or run
   * - guard-ring check
     - every MOS device of a cell in a closed tap ring of its own well
       type, at most 15 um from it (``cistern-cells check-guard``,
       doc/primitives.md, section 10)
     - tests/test_guard.py on the cases of tests/cases/guard and a hand
       measurement of mirror_n_1to1; ``make guard`` on every built cell
       with closed rings in CI (``cistern-cells list --guarded``); the fault missing_guard_ring in
       signoff/vga.toml, which opens the ring of the op-amp's input pair
       and must print "missing guard ring"
   * - crossing study
     - the corner crossings that CI does not run (cistern-cells
       architecture, section 7 Specification and corners)
     - ``make crossings`` outside CI (section 7, doc/crossings.md), its
       judging and logs held by tests/test_crossings.py; the two crossings
       that it found short are corners of signoff/vga.toml, which CI
       runs


5. Cases from the later reviews
===============================

The later sections of "Design review of the VGA plan" added the cases
below: S4 to S6 from "Review of the op-amp in the planned loop", T1 to T5
from "Review of the VGA work items", U1 to U3 from "Review of the built
VGA's low-frequency figures", V1 to V5 from "Review of the datasheet,
floorplan, low-frequency and crossings work items", X1 from "Second
simulation of the VGA's noise", and N1 from the project's well_leak
benches. Each is given with the fix taken
into the design and the test or run of this project that covers it, or
the work item that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 31 9 22 23 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - S4
     - With `rst` high a low-resistance switch across C_f makes the
       feedback factor about 1. With an ideal short the phase margin is 31
       degrees at fast_hot, and with a 1/0.5 nfet (7 to 14 kOhm) about 0
       degrees. 1 MOhm gives 59 to 65 degrees.
     - serious
     - The feedback reset element is 1 MOhm or more at every corner.
     - rows array_reset_r (at least 1 MOhm) and array_discharge (C_f
       discharged within 100 us) in doc/vga.md, section 3.3. Row
       loop_reset_pm, the loop of the extracted sub-blocks with `rst` high
       broken at the op-amp's output by double injection (at least 55
       degrees, section 5.3), with its method held against the review's
       ideal short and 1 MOhm by tests/test_vcm.py
       (test_reset_margin_against_the_plan). Row reset_ripple, the tran
       bench's peak-to-peak of `out` over the last 0.1 ms of reset on the
       whole VGA (at most 1 mV, section 7.2)
     - covered
   * - S5
     - Op-amp and bias take 129.8 uA of the 150 uA row at fast_hot, so a
       100 kOhm divider would fail the row.
     - moderate
     - vga_vcm and the switch drive get 10 uA at fast_hot.
     - vcm bench and the VGA's op bench
     - covered: the divider is 20 segments of 50 um, about 0.89 MOhm at
       low resistance and 125 C, and row vcm_supply holds vga_vcm's
       current at 10 uA or less (doc/vga.md, section 4.3). The VGA's op bench holds
       supply_current at every code (section 6.4).
   * - S6
     - With 0.5 pF on `sum` the loop reads 18.45 nV/rtHz at tt and up to
       21.46 nV/rtHz at slow_hot at code 15, so the noise stretch row
       misses once the switches are added.
     - minor
     - The summing-node parasitic is kept as small as the layout allows,
       and the miss is printed.
     - row array_sum_cap (doc/vga.md, section 3.3), and the noise bench
       with the stretch row input_noise
     - covered: input_noise is met at every corner since the first
       stage's resizing (case X1); the noise bench prints its figure and
       its groups (doc/vga.md, section 7.5). The first stage's pair and
       mirror load give almost all of it, and the summing node's
       parasitic is already small.
   * - T1
     - Junctions to VSS on `sum` or `vp` (an nfet reset switch, a well
       tied to its own source at `sum`) let ngspice's gmin set the DC
       point: `vp` at 0.68 to 0.86 V against taps of 1.35 to 1.62 V, and
       `out` at the rail at slow_cold.
     - serious
     - The reset elements are pfets in the wells of the stages they
       short, the wells tied away from `sum`, gates on the inverse of
       `rst`.
     - tests/test_input_array.py (test_no_junction_on_sum_faces_a_rail,
       test_each_stage_has_a_pfet_reset_on_rstn), tests/test_vcm.py
       (test_no_junction_on_vp_faces_a_rail,
       test_reset_pfet_spans_the_pseudo_resistor_on_rstn). Rows
       loop_vp_dc and loop_out_dc on the loop of the extracted
       sub-blocks (doc/vga.md, section 5.3), rows op_vp_dc and op_out_dc
       on the top cell (section 6.4), and the fault loop_well_at_vdd,
       which fails loop_out_dc. The DC point is taken at gmin = 1e-14 S
       on the decks that doc/vga.md, section 5.2 describes, and the same
       decks at 1e-15 S move each row by under 1 mV (doc/vga.md,
       section 6.5, cases U2 and U3).
     - covered
   * - T2
     - The first swing row failed a clean design and passed a pumping
       one. Well capacitance gives the end device 42 to 45% of the swing
       in back-to-back pairs, not a quarter.
     - serious
     - The mean shift is taken against a twin run without signal, the
       worst stage's share is printed on the array, and the stages'
       number and orientation are chosen on the swing bench.
     - benches/vga_array.sp prints share_max_pct at every corner
       (doc/vga.md, section 3.3). The swing bench (benches/vga_swing.sp)
       takes the mean shift against its twin at every corner, and its
       twin method reads under 1 mV with no signal in either run
       (``make swing-twin``, section 7.2). On that bench the wells on
       each stage's end towards `out` failed at 125 C (section 2.1), and
       the wells were moved to the stages' middle nodes.
     - covered
   * - T3
     - The input pair couples about 0.2 pF from `sum` to `vp`, and a
       small reference capacitor with 0.5 pF on `sum` takes fh_over_gb
       under its 0.8 floor at slow_cold.
     - serious
     - A reference capacitor of 5 pF or more, and `sum`'s parasitic at
       most 3% of the sixteen units.
     - rows array_sum_cap and vcm_cap (at least 5 pF at `vp`), in
       doc/vga.md, sections 3.3 and 4.3, and row fh_over_gb on the top
       cell at every code and corner (section 6.4)
     - covered
   * - T4
     - The reset-override check read the plates with `in` at 0 V, so a
       plate left on `in` also read 0 V and a missing override passed.
     - serious
     - `in` is held at +70 mV during the check, with a `rst` low control
       that must read 70 mV.
     - rows array_plate_reset (at most 1 mV) and array_plate_control
       (69.5 to 70.5 mV) in doc/vga.md, section 3.3, and the fault
       array_no_rst_gating, which fails array_plate_reset in
       ``signoff run signoff/vga.toml``
     - covered
   * - T5
     - One extracted-VGA ac run at 15 codes costs about 50 s of one core,
       so the 30 samples and the transients need a budget.
     - serious
     - One budget, 45 minutes on two cores, with sweep points and
       transient lengths set from a timed run.
     - timed ``.ci/run`` under two cores, with the trials of section 6
     - covered: the timings stand in section 6
   * - U1
     - f_L' follows gmin. At tt it read 3.72 Hz with 1e-10 S and
       0.0371 Hz with 1e-12 S, and at fast_hot 4.32 Hz with 1e-10 S
       against 0.146 and 0.147 Hz with 1e-14 and 1e-16 S, so the fl_max
       row read the simulator.
     - serious
     - fl_hz is read at gmin = 1e-14 S from a sweep of its own that
       starts at 1 uHz, checked against 1/(2 pi R C_f) with R from the
       string's devices.
     - the ac bench at 1e-14 and 1e-15 S at every corner (doc/vga.md,
       section 6.5), and tests/test_lowfreq.py
       (test_lower_edge_against_the_string_resistance) at tt and
       fast_hot
     - covered at 125 C, where the devices set f_L' (about 0.16 Hz) and
       the two runs agree within 10%. At 27 C and -40 C a junction of
       the string conducts 1.3e-16 S and far less, under gmin, so fl_hz
       there is an upper bound. The solve did not give a trustworthy
       point under about 1e-16 S at tt (section 6, three attempts).
   * - U2
     - The output's DC offset read 22 to 28 mV at 125 C with gmin at
       1e-14 and 1e-16 S, over the 20 mV row, where 1e-10 S had held it
       at 5.8 mV.
     - serious
     - The DC rows are read at 1e-14 S on decks whose solve resolves
       them. The leakage into `sum` was checked from the junctions'
       currents: it faces the first stage's well and returns through the
       string, so no mend of the design was needed.
     - op and loop_dc benches at 1e-14 and 1e-15 S at every corner
       (doc/vga.md, section 6.5), and tests/test_lowfreq.py at fast_hot,
       where out lies within 0.1 mV of `sum` and the junctions' current
       times R is under 1 uV
     - covered: op_out_dc reads under 7 mV at every corner, which is the
       op-amp's own offset. The probe's 22 to 28 mV was rounding on the
       extracted netlist as it stood.
   * - U3
     - Under 1e-12 S the tt and slow_cold decks found no operating point,
       and ngspice's transient fallback left `vp` 395 mV off its tap.
     - serious
     - The ac, op and loop_dc benches merge the wire pieces of `vp`,
       `sum` and the feedback string (python3 -m cistern_cells.wires
       with --nets), and put the bench's ground at the designed tap, so
       that those nets sit within millivolts of 0 V.
     - the same benches at every corner in ``signoff run
       signoff/vga.toml``
     - covered at 1e-14 and 1e-15 S at every corner
   * - V1
     - f_L' at the devices' gmin lies under the ac sweep's 0.1 Hz start,
       so its measure finds nothing and voids the run. A sweep started
       lower moves point 40, the normalising f_m, from 1 kHz to 1 Hz,
       where 0.15 Hz of f_L' turns H by about 8 degrees and shifts pm_deg
       unseen.
     - serious
     - fl_hz is read from a sweep of its own that starts a decade below
       f_L', and the loop-gain sweep keeps f_m at 1 kHz.
     - a test that holds fm_hz at 1 kHz, and the ac bench at two values
       of gmin
     - covered: tests/test_lowfreq.py
       (test_loop_gain_normalises_at_one_kilohertz,
       test_lower_edge_has_a_sweep_of_its_own), and the ac bench at
       1e-14 and 1e-15 S in doc/vga.md, section 6.5
   * - V2
     - The floorplan moves the top cell's `sum` wire and puts `out`
       beside it, while array_sum_cap and array_across_cf are read on
       vga_array alone, so an `out` wire along `sum` could take much of
       the 15 fF across-C_f budget and gain_error would still pass.
     - serious
     - Two rows of the project's own on the extracted vga, the
       capacitance at `sum` and that from `sum` to `out` beyond C_f,
       added before the floorplan changed.
     - rows vga_sum_cap (at most 2.6%) and vga_across_cf (at most 1.2%)
       on benches/vga_wiring.sp at every corner (doc/vga.md, sections
       6.3 and 6.4), with the figures before and after the floorplan in
       section 6.2
     - covered
   * - V3
     - A trial of a narrower dummy ring on the array bench always favours
       the narrower ring, because the kit's MIM model has no term for a
       unit's neighbours.
     - serious
     - Every MIM array keeps a full-size dummy ring, and the trial is
       dropped.
     - none needed, a rule of the design. tests/test_capacitor.py
       (test_every_unit_placed_once_inside_a_full_dummy_ring,
       test_dummy_ring_ties_both_plates_of_every_dummy_to_vss) holds the
       ring on every array that CapArray draws
     - covered
   * - V4
     - The datasheet repair gives every figure one home and a commit, and
       the later work items change nearly every VGA figure without
       renewing those tables.
     - serious
     - ``make datasheet`` writes the tables from the run's values.csv and
       commit, a test fails when the design has changed since the named
       commit, and every later VGA item runs it again.
     - tests/test_datasheet.py (test_datasheet_names_the_commit_of_the_design)
       in ``make test``
     - covered
   * - V5
     - The CI budget of 45 minutes was checked by each VGA item without
       the comparator's 8 minutes, so the comparator would find about 4
       minutes left.
     - serious
     - Every VGA item holds the whole run to 37 minutes until the
       comparator lands.
     - a timed clean-clone ``.ci/run`` on two cores, printed by each item
       with its user time (section 6)
     - covered
   * - X1
     - A .noise deck on the extracted VGA at commit 4b3fded, with each
       conducting switch's term replaced by 4kT R_on and its own transfer,
       read 19.8 nV/rtHz at slow_hot and 18.3 at fast_hot at 10 kHz, over
       the 18 nV/rtHz stretch row, and met it at tt and slow_cold. The
       noise bench read 19.85 and 18.36 nV/rtHz there, and 17.45 and
       16.93 at tt and slow_cold, in the clean-clone sign-off at commit
       561ce75.
     - moderate (stretch row)
     - The input pair has 24 fingers of 20 / 2 a side, the tail 8
       reference currents and the second stage's source 16, so the supply
       current stays within today's (doc/vga_opamp.md, section 4).
     - the noise bench at every VGA corner, with its figure broken down by
       device group and the pair's channel term checked against its gm at tt
       (doc/vga.md, sections 7.5 and 7.6)
     - covered: 14.08 to 16.54 nV/rtHz over the corners in the sign-off
       that the datasheet names; the project's aim of 15 is missed at
       slow_hot and fast_hot
   * - N1
     - With the kit's n-well junction on each feedback well, `out` sits at
       a rail at every corner.
     - serious
     - none: three attempts failed (doc/studies/well_leak)
     - rows well_leak_gain and well_leak_settle (doc/vga.md, section 6.10)
     - open, pending


6. Choices made on trial runs
=============================

Some choices of the design were made on trial runs whose decks or builds are
not kept. They are listed below with what each run read, so that the
datasheets can give the design as it is.

- Feedback wells: section 2.1.
- Switch bank's unit: a 4-bit bank of 5/0.5 units, built and judged in a
  configuration outside the project, read a ground-side spread of 12.2% at
  tt. Its widest switch is about 80 Ohm. At 2/1 the widest switch is about
  290 Ohm and the same `vss` track costs under 4%, so the signed-off banks
  use 2/1 units.
- Pseudo-resistor bench's gmin: 1e-17 S was the least at which the
  operating point of benches/pseudo.sp still converged at tt, and halving
  it to 5e-18 S moved no reading by more than 1.5%. Both runs were made on
  2026-12-24 with the deck edited outside the project.
- Grading capacitors: the unit was chosen on the array bench at fast_hot,
  from builds made outside the repository. Units of 2.0, 2.6 and 3.4 um put
  29.9, 38.2 and 47.7% of a 10 kHz swing on the worst stage, the larger
  units pulling f1 too close to `out`. With the wells at the stages' ends,
  1:3:12 units of 3.4 um had given 28.7%.
- gmin under 1e-12 S: the decks of ``signoff sim signoff/vga.toml op`` and
  of the loop_dc bench at commit 33a052e were rerun with ngspice outside
  the project, under the sign-off's ``.spiceinit``, on the netlists that
  the sign-off of 657efac extracted, at code 15. As extracted, with the
  ground at vss, the op deck at tt and 1e-14 S failed every stepping and
  read `out` 779 mV off `vp`. With every wire piece under 1 Ohm merged it
  read 2.5 V off, and with every piece of `vp`, `sum` and the string
  merged 59 mV off. With those pieces
  merged and the ground at the tap it converged at every corner at
  1e-14 and 1e-15 S (the decks now in the project), and at 125 C also at
  1e-16 S, where `out` moved by under 0.03 mV. The feedback string alone
  with `out` held at 0.6 V by a source and `sum` free read `sum` at
  36 mV at slow_cold and 1e-16 S, and within 1e-18 V of 0 V with `out` at
  0 V: the rounding in each device's currents grows with the level of
  its nodes.
- f_L' at 27 C from the devices: three attempts were made to read f_L'
  at tt with gmin low enough (1e-17 S or less) that the string's own
  conductance (1.3e-16 S a junction and 4.6e-16 S a channel, printed by
  tests/test_lowfreq.py) sets it. With the ground at the tap, the op
  deck converged at 1e-16 and 1e-18 S but failed every stepping at 1e-17
  and 1e-19 S. With the ground moved to `sum`'s own level and the
  nodesets taken from a first point at 1e-14 S, it converged at 1e-18
  and 1e-20 S and failed at 1e-16 and 1e-17 S. Raising vntol to 1e-4 V,
  lowering pivtol to 1e-30 and turning off device bypass changed none of
  those outcomes, and ngspice's own transient operating point (optran)
  did not finish in ten minutes. A sign-off cannot rest on a solve that
  converges at one gmin and not at the next, so the benches stay at
  1e-14 S and fl_hz at 27 C and -40 C is an upper bound.
- gmin = 1e-10 S, the earlier choice: at tt and gmin = 1e-12 S,
  benches/vga_loop_dc.sp read `vp` 66 mV
  under its tap and `out` 297 mV under `vp`. The same deck with every wire
  resistor under 1 Ohm set to 1 Ohm, which changes nothing at DC because no
  DC flows in them, read 0.33 and 0.99 mV. Both runs were made outside the
  project with ngspice on the deck and extracted netlists that a sign-off
  left in build/signoff/vga/spec/loop_dc/tt, on the layouts before the
  blocks' ports were brought out to their top edges, when the same deck
  read 0.65 and 5.75 mV at 1e-10 S. At tt the band-edge figures at
  1e-10 S differed by 0.4 degrees (pm_deg_1) and 0.2% (fh_khz_1) from a
  run at 1e-12 S, whose operating point was the rounded one.
- Op-amp's pair and load: single devices at 6.5 uA were compared first, at
  schematic level and tt. A 160 / 4 nfet read 17.8 nV/rtHz at 10 kHz and a
  160 / 2 pfet 10.1 nV/rtHz, close to its thermal floor of 10.2 nV/rtHz.
  The first load tried, 4 / 4 nfets, gave 46.8 nV/rtHz in the loop, of
  which the load made 44 nV/rtHz, so the load became 12 / 20.
- Op-amp's C_c: it was first drawn as a capacitor array with a ring of 12
  dummy units, and the op-amp then took 23809 um^2. Without the dummies, in
  one column east of R_z, it took 15576 um^2, before the units moved to
  2 by 2 beside the pair.
- Bias start-up: at schematic level (kit sky130.lib.spice, outside CI),
  with MS4 taken out of the bias, the reference current after a 1 ms ramp
  at slow_cold stayed at 25 pA against 2.6 uA, and at tt it was still at
  26 pA halfway up the ramp and started later through leakage. With MS4 it
  was within 1e-4% at tt, slow_cold and fast_hot.
- Swing twin: with the signal run first, the twin's mean at tt read 3.6 mV
  away from the same twin run on its own, so the twin runs first and
  ngspice's ``reset`` clears its solution.
- Input array's gain bench: it was first a loop around a VCVS of gain 1e5
  with 15 arrays in one deck, whose operating point needed every stepping
  method and took about 10 minutes a run. One array with `sum` held at vp
  takes 6.5 s a run.
- ac sweep: timed with ``signoff sim signoff/vga.toml ac --corner tt
  --samples 0`` on one core. At 20 points a decade from 0.1 Hz to 30 MHz
  without the .nodeset, one run of the 15 codes took 103 s, because every
  operating point needed gmin stepping. At 10 points a decade to 10 MHz it
  took 67 s, and with the .nodeset 42 s. ngspice's KLU solver took it to
  24 s, with f_H' within 0.02% and the gain error within 1e-5 dB of the
  Sparse 1.3 run. Against the run at 20 points a decade, f_H' moved by
  0.03% or less and the margin by about 0.05 degrees.
  KLU was dropped from the ac deck at commit c212781. Its sign-off's
  extraction failed the operating point at slow_hot under KLU (every
  gmin and source stepping failed, and the transient fallback left `vp`
  at 0.34 V and `out` at 2.24 V). The same deck and netlist under Sparse
  1.3 converged with no stepping, with `vp` at 1.349 V, and ran its 15
  codes in 33 s. The wiring deck, which failed the same way, was changed
  with it.
- ac bench's mismatch samples: in a clean-clone run of ``.ci/run`` at
  commit 561ce75 on two cores, the ac bench's 34 runs took 1407 s between
  each run's deck and its last file, against 3096 s for all the VGA's
  benches. Ten of the 30 samples at tt (4, 10, 11, 16, 18, 21, 23, 24, 25
  and 30) failed Newton from the .nodeset of `out`, `sum` and `vp` and took
  gmin stepping at up to all 16 operating points, 53 to 97 s a run against
  about 22 s. On sample 4, an operating point with only the .nodeset
  changed took 4.3 s from the three nets, 0.95 s with no .nodeset, and
  0.30 s with the op-amp's and the bias's nets also started at the
  sample's own levels. The deck was changed to start those nets too, from
  its first operating point by ``alterparam`` and ``reset``, and to run
  the 10 kHz point alone on a sample. Rerun outside the project with
  ngspice on the same 34 decks' netlists and headers, one run a core, the
  samples took 7.0 to 8.2 s each (226 s together) and the corners 19 to
  25 s, 312 s in all, and no sample took gmin stepping. Against the
  561ce75 logs, the samples' gain_err_db moved by at most 1.1e-4 dB
  (sample 25, code 15, against a spread of 0.012 dB over the samples), and
  at the corners f_H' by at most 0.022 kHz, the margin by 0.0011 degrees,
  fh_spread_pct by 0.0015, a0_db by 0.003 dB and the gain error by
  1e-5 dB. The changes are those of where Newton stops within its
  tolerances.
- Transients: KLU ran the tran bench at tt in 43 s against about 125 s with
  Sparse 1.3 (steps of at most 1 us, one core), with settle_mv the same
  within 3 uV.
- CI time: a whole ``bash .ci/run`` on a clean clone, on two cores
  (``taskset -c 0,1``) with an empty HOME, took 39 min 47 s at commit
  6c09fe8, before the transient benches and the KLU solver, and 37 min 28 s
  at commit caabb5c with both. The tests took 267 s of the latter, and in
  the VGA's sign-off the rows took 1518 s and the planted faults 227 s.
  With the noise bench (commit ddfe2fa) it took 28 min 58 s, with the VGA's
  rows at 1141 s and its planted faults at 202 s, while the other six cores
  of the machine ran other work. The budget is 45 minutes in cistern-cells
  architecture (section 10 Budgets). 8 of them are kept for the
  comparator, so the run is held to 37 minutes today.
  Timed by ``/usr/bin/time -v`` in the same way, at commit 561ce75 the run
  took 39 min 1 s with 4147 s of user time, and at commit 1368c25, with the
  ac bench of section 6 changed for its samples, 25 min 10 s with 2598 s
  of user time and 79 s of system time. In the latter the tests took 198 s,
  and in the VGA's sign-off the rows took 900 s and the planted faults
  244 s. Other work ran on the other six cores during both runs.
  The table below gives each VGA bench's time in those two runs, summed
  over its runs, as the time from each run's deck to its last file. Each
  ngspice run is single-threaded, so this is its user and system time
  (12.1 s of wall time against 11.7 s user and 0.4 s system for one ac
  sample on an idle core).

  ==============  ====  ===========  ===========
  bench           runs  561ce75 (s)  1368c25 (s)
  ==============  ====  ===========  ===========
  ac              34    1407         311
  swing           4     432          334
  array           4     281          218
  array_gain      30    235          201
  loop            4     177          154
  wiring          4     109          91
  slew            4     100          70
  bias            4     86           86
  op              4     56           69
  startup_signal  4     65           41
  tran            4     47           46
  opamp           4     40           38
  loop_dc         4     31           22
  vcm             4     18           16
  noise           4     12           11
  all             116   3096         1708
  ==============  ====  ===========  ===========
- Wiring bench's drive: the first benches/vga_wiring.sp drove `sum` alone
  and held `out`, at commit d96601d. At tt the two VGAs then differed by
  501.6 fF at `sum`, while the extracted netlists' capacitors on `sum`
  differed by about 16 fF. The difference moved with frequency, from about
  0.5 pF at 100 Hz to 16 fF at 1 MHz, and the top cell's `in` current read
  0.2% low at 100 Hz. It was the op-amp's output current flowing through
  the top cell's `out` wiring. Driving `vp` with `sum` brought the
  difference to 14.3 fF at tt, flat within 1 fF from 100 Hz to 1 MHz. The
  runs were made with ngspice on the deck and netlists that
  ``signoff sim signoff/vga.toml wiring --corner tt`` left in
  build/signoff/vga.sim.wiring, edited outside the project.
- Swing bench on the compact floorplan: the first compact layout (commit
  f9cf81c) read swing_shift at 8.8, 5.0, 3.2 and 18.6 mV at tt, slow_cold,
  slow_hot and fast_hot, over its 10 mV limit at fast_hot. Its fast_hot
  deck and netlist, rerun with ngspice under the sign-off's start-up file,
  read 18.564 mV again. With the time step halved it read 12.5 mV and with
  reltol = 1e-4 16.2 mV. `vp` moved by 1.0 mV between the twin runs and
  `sum` with it, so the shift lies across C_f. ``signoff sim
  signoff/vga.toml swing --corner fast_hot`` on trees built outside the
  project read 1.03 mV with the old input array in the new top cell, 1.03
  mV with the new input array in the old top cell, and 5.6 mV with the
  reference and bias 0.97 um further east than at f9cf81c (commit
  16fb5a0, whose sign-off read 6.0 mV). Against the row layout, ``python3 -m cistern_cells.netcap``
  on the two fast_hot netlists finds the string's inner nodes each 5 to
  7 fF lighter, with their shorter wires to the grading array, and the
  totals on `sum` and `out` 6 and 18 fF lighter. The figure follows
  the extracted netlist's details more than the circuit. With the string's conductance near
  1e-12 S at rest, the same as the junctions' gmin in the swing bench, the
  level that `out` settles to without a signal was taken to be set by
  those gmin paths. The next entry shows that the wire pieces' rounding
  sets it.
- Swing bench's repeatability: the committed deck was run with ngspice,
  outside the project, on the swing netlists of the clean-clone sign-off
  at commit 561ce75 (E1) and of the sign-off at commit 8c81247 (E3), and on
  the netlist that ``signoff sim signoff/vga.toml ac --corner tt`` extracted
  from a tree built at 561ce75 (E2). No cell changed between the two
  commits. The three read swing_shift at 7.50, 7.56 and 6.99 mV at tt,
  4.54, 4.39 and 4.38 mV at slow_cold, 0.48, 0.08 and 0.18 mV at slow_hot
  and 5.58, 5.14 and 5.57 mV at fast_hot, up to 0.57 mV apart. Each
  netlist rerun reads its figure to the microvolt. With one setting
  tightened at a time on E1 to E3, reltol = 1e-4 gave 0.16 to 0.55 mV of
  spread, abstol = 1e-15 0.18 to 0.61 mV, chgtol = 1e-18 moved E1's tt
  figure by 1 uV, and a signal that starts 100 us after the release
  left 0.18 to 0.58 mV. E1's netlist with the lines of
  its top cell in three seeded random orders, by a script outside the
  project, read 2.04, 7.59 and 6.46 mV at tt and 11.06, 6.75 and 1.70 mV at
  fast_hot, and its twin's level moved by up to 28 mV. The figure was the
  solver's rounding: the extraction holds 134 wire pieces under 1 Ohm, the
  smallest of 1.4 milliohm, beside the feedback string's 1e12 Ohm. With
  those pieces merged into their nets, the three orders read 0.340, 0.337
  and 0.321 mV at tt and 2.616, 2.624 and 2.601 mV at fast_hot. The bench
  became the command ``python3 -m cistern_cells.wires``, which merges the
  pieces of the netlist that signoff gives it. Run on E1, E2 and E3 as
  signoff runs it, and by ``signoff sim signoff/vga.toml swing`` on a
  fourth extraction (E4), it reads 0.337, 0.339, 0.327 and 0.335 mV at
  tt, 0.143, 0.141, 0.148 and 0.146 mV at slow_cold, 3.036, 3.042, 3.037
  and 3.025 mV at slow_hot, and 2.610, 2.611, 2.619 and 2.612 mV at
  fast_hot, within 0.02 mV of each other at every corner. The sign-off
  of commit 8989d39, the first with the command, read 0.329, 0.145, 3.024
  and 2.628 mV at tt, slow_cold, slow_hot and fast_hot on its own
  extraction. On E1 with the
  limit at 0.01, 0.1, 1 and 10 Ohm it reads 0.304, 0.307, 0.337 and 0.338 mV
  at tt, 0.132, 0.143, 0.143 and 0.137 mV at slow_cold, 3.154, 3.089, 3.036
  and 2.642 mV at slow_hot, and 2.577, 2.596, 2.610 and 2.797 mV at
  fast_hot. A run takes about 75 s of one core against 100 s before. The
  same merge on the startup_signal deck brought E1 and E3 within 3 uV of
  each other, where they read 0.82 and 1.15 mV at tt as extracted, but it
  moved the figure at slow_cold from 5.46 to 8.51 mV and at slow_hot from
  16.87 to 20.28 mV, the same with the limit at 0.01, 0.1 or 1 Ohm. That
  bench still runs the netlist as extracted (doc/vga.md, section 6.9).
- Op-amp's pair and tail for the input noise: the sizes were chosen on
  schematic runs of benches/vga_opamp.sp with the combined models at the
  four VGA corners, by a script outside the project on 2026-12-25. The
  script built vga_opamp and vga_bias at each trial's parameters, held vp
  at 0.45 vdd on 5 pF through a noiseless 1 GOhm and gave the
  source-current twin a vp of its own. It read the input noise at 10 kHz,
  in nV/rtHz at tt, slow_cold, slow_hot and fast_hot, as follows.
  12 fingers, tail 6, source 18 (the design at commit 8989d39): 17.29,
  17.22, 19.82 and 17.44. 24 fingers: 16.19, 16.36, 18.63 and 15.84.
  32 fingers: 16.19, 16.39, 18.68 and 15.72. 24 fingers with tail 7 and
  source 17: 15.30, 15.46, 17.46 and 15.08. 24 fingers with tail 8 and
  source 16, the design now: 14.58, 14.74, 16.48 and 14.85. 32 fingers
  with tail 8 and source 16: 14.49, 14.72, 16.38 and 14.47. 24 fingers,
  tail 8 and a 9 / 20 load: 14.11, 14.33, 16.30 and 18.02, with A0 at
  fast_hot down to 64.5 dB and the pair's source-drain voltage to
  0.78 V. With tail 6, a 6 / 20 load read 20.73 at fast_hot (0.68 V on
  the pair) and a 4 / 20 load 37.04 (0.30 V), the tail's and the
  reference's noise reaching the output once the pair neared the edge of
  saturation. The extracted VGA with the chosen sizes read 14.45, 14.08,
  16.54 and 16.23 in `signoff run signoff/vga.toml` at commit cfbbd41.
- Op-amp benches' vp: in the same script, with vp on an ideal source as
  benches/vga_opamp.sp then held it, the 12-finger design's reference
  cell gave 5.43 nV/rtHz of the input noise at tt and 9.44 at fast_hot,
  and 2.16 and 1.21 with vp on 5 pF. The tail's noise moves the pair's
  sources, and the pair's gates couple that to `sum` and to `vp` in the
  ratio of their capacitances, so an ideal `vp` turns it into an input
  signal that the VGA does not see. The op-amp and pair-choice benches
  now hold vp on 5 pF.
- ngspice's start-up file: signoff runs every deck under its own
  ``.spiceinit`` (``set ngbehavior=hsa`` and ``set numdgt=10`` among
  others). The noise decks of the sign-off at commit 8989d39, rerun with
  ngspice outside it and without that file, read 17.20, 20.01 and
  18.20 nV/rtHz at slow_cold, slow_hot and fast_hot against its 16.93,
  19.84 and 18.43, and the same at tt. With the file they read the
  sign-off's figures to the last digit printed. The pair check of
  doc/vga.md, section 7.6 therefore runs its one-finger deck under the
  sign-off's own file.


7. Crossings study
==================

``make crossings`` runs each block's shortest benches on the extracted
netlists at the 40 crossings of process (tt, ss, ff, sf, fs), vdd (3.0
and 3.6 V), temperature (-40 and 125 C) and passives (high and low) that
the specification's ranges allow (cistern-cells architecture, section 7
Specification and corners). The benches are the primitives' six, the
op-amp, bias, reference and input-array benches of the VGA's sub-blocks,
and the VGA's ac, op and tran benches, which read every binding row. The
rows with mismatch samples are read on their nominal runs. doc/crossings.md
gives every row at every crossing with its margin, and its first table
each row's worst crossing. It was written at commit f4de639 on 8 cores
in about 55 minutes, sharing them with two sign-off runs.

7.1 Before the mend
-------------------

The same benches at the same crossings, run at commit e1452e7 with a
configuration written outside the project (``signoff sim`` with the 40
corners, ``--samples 0``, as the study runs them), met every binding row,
with two exceptions of margin and one of the project's own rows.

- supply_current read 146.88 uA at ss_3v6_125_low (ss, 3.6 V, 125 C, low
  passives), 2.1% under its 150 uA, and opamp_supply 139.03 uA against its
  140 uA. The divider drew 6.67 uA there.
- opamp_source read 35.49 uA at ff_3v0_m40_high (ff, 3.0 V, -40 C, high
  passives), under its 36 uA.

Both come from the constant-gm bias, which runs weakly inverted, so its
current goes about as n U_T ln 4 / R. ib read 2.19 uA at ff_3v0_m40_high
and 5.04 uA at ss_3v6_125_low, 2.30 times more: heat gives about 1.5
times, low resistance 1.37 times, and slow devices and the high supply a
few percent each. The lowest f_H' was 337.9 kHz and the worst start-up
13.9 mV, both far inside their rows.

7.2 Mend
--------

The bias current's spread is a property of the reference, so the mend
leaves ib as it was and spends less of it. The tail keeps its 8 reference
currents, so GB, f_H' and the input noise keep their margins.

- The second stage's source takes 17 reference currents in place of 16.
- The bias core runs at a quarter of ib. MN3 and MS3 have four times
  MN2's width (8 / 4 fingers, with one finger for MN1, MN2 and MS4), and
  R is three 23.5 um segments (about 73 kOhm at tt), so the core's two
  branches draw ib / 2 where they drew 2 ib. ib read 3.23 uA at tt
  against 3.25 uA before. MS3 at MN3's width holds su low against the
  start-up pfets at every crossing (row bias_startup).
- The divider's segments are 50 um in place of 30 um, 4.05 uA at
  ss_3v6_125_low against 6.67 uA. vcm_charge rose to 28.2 us at its worst
  crossing (limit 100 us).

After the mend, supply_current reads 138.97 uA at ss_3v6_125_low (7.4%
margin), opamp_supply 133.70 uA, and opamp_source 37.68 uA at
ff_3v0_m40_high (4.7%). Both crossings are corners of signoff/vga.toml,
so CI holds them. There the binding rows, the op-amp, bias and
reference rows, the DC and start-up rows and the slew rows run. The
array's, the wiring's, the sub-blocks' loop and the swing rows stay at
the four corners of the specification, with their reasons in the
configuration: they do not rest on the bias current, the study holds the
array at every crossing, and the sign-off at commit f4de639 ran them at
both crossings within their rows. The VGA's area rose from 76440 to
77275 um^2, under the 80000 um^2 of tests/test_vga.py.

.ci/run on a clean clone with an empty HOME, pinned to two cores with the
others idle, took 33 min 49 s (3553 s of user time) at commit 71c8c3c,
against 29 min 56 s (3113 s) at commit e1452e7. The kept corners, with
the faults that rerun the ac bench at them, and the new tests cost about
4 minutes, and CI stays under the 37 minutes that the plan leaves the VGA
and the primitives.

7.3 Second calculation
----------------------

tests/test_bias_hand.py works out the reference current from the kit's
combined models, the ones that signoff loads: n from the pfet bin's
nfactor, ndep and toxe, MP2's body effect, the moderate-inversion (EKV)
correction of ln 4, and R from res_high_po's sheet resistance, head,
temperature coefficients and passives corner. At ss_3v6_125_low it gives
ib = 4.69 uA against the bench's 4.93 uA, and a VGA supply of 130.3 uA
(26 ib, the core's ib / 2, the divider, and allowances of 0.65 uA for the
start-up pfets and 1.2 uA for the rest) against the study's 139.0 uA,
6.3% low. Its ratio of ss_3v6_125_low to ff_3v0_m40_high is 2.28 against
the study's 2.27. The test fails beyond 25% or where the ratio falls
under 1.5, so it catches a factor of 2 and a swapped sense of the
temperature or process dependence.

7.4 Overload
------------

The overload case of R2 (benches/vga_overload.sp) releases the VGA at code
15 with 10 mV at 10 kHz on `in`, raises the input to 150 mV for 1 ms,
which drives `out` into both rails, and returns it to 10 mV for 3 ms. At
tt the mean of out - vp over the first period after the overload lies
7.5 mV from its level before it, and at ff_3v6_125_low, the crossing of
the worst start-up, 1.1 mV, both within the 10 mV bound from the first
period on (doc/crossings.md, section 7). The same deck run at slow_cold
on the design of commit e1452e7, outside the study, left a shift of
-42 mV that did not return within the 3 ms. The pseudo-resistor restores
`out` slowly at the cold corners, so an overload is cleared by holding
`rst` high (doc/vga.md, section 6.1).
