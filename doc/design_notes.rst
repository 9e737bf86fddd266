Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures come
from scratch ngspice runs of the schematic, unless a sign-off run is named.

Multi-finger NMOS out of its bin
--------------------------------

An ``nfet_01v8`` with W = 4, L = 1 and nf = 2 stopped ngspice with "Dsub is negative". The kit's
models bin on the finger width, and a 2 um finger at L = 1 lands on a broken bin. A 1.5 um, 2.5 um
or 3 um finger, or one 2 um finger alone, simulates. Every bias device is one finger of a width
that simulates (2.5 um at first, 5 um at L = 2 now).

Current ratios that do not follow nf
------------------------------------

A sink of W = 9, nf = 3 copied a W = 6, nf = 2 diode at 1.79 instead of 1.5. Per finger, the kit's
models give different currents for the same finger width at different nf (5.8, 4.9 and 5.5 uA at
3 um and nf = 3, 2 and 1). Every ratio in the OTA, the CMFB and the DAC is now a count of identical
single-finger instances.

Input pair leaving no room for the tail
---------------------------------------

With an ``nfet_01v8`` input pair at gm/Id of 10 and 20 um^2, the common source sat at 0.10 V at ss
and -40 C, with 0.9 V on the gates, which leaves the tail in triode. The pair is now
``nfet_01v8_lvt`` (W = 9, L = 2.25), which lifts the source to 0.20 V at the same point.

PMOS range switches open at ss and -40 C
----------------------------------------

With PMOS-only switches between the diode and the gates of mirror units 2 to 4, the high range's
cutoff fell to 6.6 MHz at ss, -40 C and 1.62 V. The diode node sits at 0.74 V there, below what a
``pfet_01v8`` switch needs to conduct. The switches are now transmission gates of lvt devices,
and the high range gives 28 MHz at the same point with the bench's fixed 10 uA bias.

Common-mode offset from unmatched mirror drains
-----------------------------------------------

The first output stage left the output common mode 20 to 30 mV above vcm at tt. The diode's drain
sat 0.3 V lower than the unit devices' drains, and the short lvt devices copied with a 7% error,
which the CMFB could only absorb by steering. The diode is now cascoded like the units
(wide-swing), each mirror unit has its own cascode so that the current density does not change with
range, and the CMFB diode is cascoded like the sinks. The offset fell below 2 mV at tt.

Mirror units in triode
----------------------

Units of W = 2, L = 0.35 had a saturation voltage of 0.35 V at tt and 0.47 V at ff and 125 C, more
than the 0.33 V left across them, and the output common mode moved by 60 mV at ff. The units are
now W = 5, L = 0.5, which also cut the copy error at ff and 125 C from 25% to 10%: at L = 0.35 the
drain-induced barrier lowering of the hot lvt devices made the 0.1 V difference between the diode's
and the units' drains a 25% current error.

Off mirror units leaking at ff and 125 C
----------------------------------------

In the low range, the three unused lvt units with their gates at vdd leaked 1.4 uA each into the
outputs at ff and 125 C, and the output common mode rose by 0.12 V. Their cascodes are now switched
off with them (node vcq), so two off devices stand in series.

Common-mode loop at X in the high range
---------------------------------------

The first CMFB bench gave 25 degrees of phase margin at node X in the high range at code 15 (tt),
with 80 degrees in the low range. In the high range the cmc diode drove the gates of 16 sink devices
of W = 5, L = 1 (0.5 pF), which put its pole near 34 MHz, under the loop's 53 MHz crossing. The
sinks are now W = 2.5, L = 0.5, and the CMFB current doubles to 20 uA per pair, which doubles the
diode's gm at the same loop gain. The cmfb bench then gave 62 degrees at tt on the schematic. The
first cut's later sign-off run gave 72.5 degrees for the same node, range and code at ss and -40 C
(attempt 3 under noise above the limit).

A fixed current into the cmc diode latched the filter
-----------------------------------------------------

Adding a fixed 10 uA into the cmc diode, to lower the loop gain, gave an operating point with both
integrator nodes at 0 V. The sinks then stay half on while the sense pairs are off, and with X low
the input pairs of G2 and G3 are off too, so nothing pulls the outputs up. The fixed current was
taken out, and the CMFB current itself was raised instead (previous note).

Output common mode 25 mV high at ff and 125 C
---------------------------------------------

In the first full sign-off run, the function bench at ff, 125 C and 1.98 V found the output common
mode 25 mV above vcm in the low range, so start-up never met its 20 mV band. One gm_cell alone gave
22 mV in the low range and 14 mV in the high range there, and 7 mV in both at tt. Two errors added
up. The sense pairs' vcm sides had their drains at vdd while the outp and outn sides sat under the
summing diode, and the 0.7 V difference in drain voltage made an offset of its own. The output
mirror copied 4.5% high at ff and 125 C, because the short lvt cascodes (L = 0.35) could not hold the
units' drains at the diode's drain voltage, and the sense pairs, at gm/Id of 5.5 there, need 17 mV
to steer that much current. The vcm sides now drain into a dummy diode like the summing diode, and
the cascodes are W = 12, L = 0.7. One cell's offset is now 6 mV (low range) and 0.1 mV (high range)
at ff and 125 C, 0.2 mV at tt and 2.7 mV at ss and -40 C, and the function bench at ff starts up
in 0.37 us. The headroom margin at ss fell from 37 to 32 mV.

DC gain spread from the bias mirrors
------------------------------------

The second full sign-off run gave a DC gain of 0.51 dB in the high range at tt, -40 C, sample 1,
over the 0.5 dB limit, with a spread of 0.2 dB (one sigma) over the samples. The DC gain is the
ratio of G1's and G4's transconductance, so it follows the ratio of their tail currents. Each OTA
copies its ib into the tail with a 4:16 mirror of W = 2.5, L = 1 units, and ten mismatch samples
of one cell spread the tail current by 3% (one sigma). The bias units are now W = 5, L = 2, at the
same W/L, in the OTA and in the CMFB tails. The tail spread fell to 1.5%, the DC gain's to 0.1 dB,
and the worst sample to 0.29 dB (``signoff sim signoff/nepta.toml dcgain --corner tt``). The
headroom margin at ss fell from 32 to 28 mV.

High range cutoff 18% above four times the low range
----------------------------------------------------

At the same code, the high range's cutoff was 4.7 to 4.8 times the low range's instead of the 4.2
that the architecture's budget expected (Nepta architecture, transconductor). The mirror's diode
node has its pole near 170 MHz in the high range, where it carries five gates, and the 7 degrees of excess phase at 20 MHz raised Q and the cutoff. The
high range trimmed about four codes lower than the low range (code 3 against 7 at tt), with two
thirds of the budgeted current. A 350 Ohm poly resistor under each integrating capacitor now gives
the phase back: the ratio is 4.1 to 4.3 over the corners, the peaking fell from 0.26 dB to none,
and both ranges trim to codes 6 and 7 at tt. The stretch row cutoff_top fell from 35 to 28 MHz with
it, since the top code had gained from the peaking.

Noise above the limit
---------------------

The noise bench (``signoff sim signoff/nepta.toml noise``, schematic, tt, before the phase lead)
gave 254, 297 and 359 uVrms at -40, 27 and 125 C against the limit of 250. By device, at 27 C, the
input pairs give 190 uV, the sixteen sink devices 183 uV, the mirror diodes 106 uV, the mirror units
54 uV, and the range switches and tails 42 uV each. The sinks run at gm/Id of 13, so their channel
noise is nearly that of the input pairs.

The sign-off run on the schematic after the fixes above gives 244, 288 and 367 uVrms at tt -40 C,
tt 27 C and ss 125 C. At tt and 27 C the input pairs' channel noise is 39% of the noise power, the
sinks' flicker 28% and their channel noise 13%, and the mirror diodes 10%.

In the high range the pair's gm is a quarter of G, so the pair alone gives the noise of a
transconductor four times too weak. Its share falls only as the capacitors and the current rise
together (noise power as 1/C at a fixed cutoff), and the ratios of the other contributions to it
do not change with that scale. Both had to move.

Attempt 1 ran the sinks at gm/Id of 4 (W = 0.5, L = 1) with a stacked replica for their cascode
bias. The noise fell to 260 uVrms at 27 C, but the smaller diode gm moved the cmc pole down and the
common-mode loop at X, high range, code 15 fell to 37 degrees. It was not kept.

Attempt 2 split each sink unit into a fixed part on long devices at gm/Id
of 8 and a small part on cmc, with capacitors and current 1.75 times the first cut's. The noise
was 184 and 229 uVrms at tt 27 and 125 C, but the filter had a second operating point with X and Y
at 0 V at most codes, because the fixed part kept sinking with the pairs off. Biasing the fixed part
from dp and dn removed that point, but its replica, a seventh of a unit by width, copied 76 to 96%
of the unit current as the code moved, and the output common mode sat 100 to 200 mV low. It was
not kept.

Attempt 3 kept the sinks on cmc as in the first cut, and gave each sink device and the cmc diode a
res_high_po resistor of about 3 kOhm under its source (gm R about 0.8). That halves their channel
noise and cuts their flicker about fourfold, and the copy stays exact because the diode is
degenerated the same way. The cascode bias vcn follows the drop through a resistor of 3.5 sink
resistors under its diode. The sink-gate switches of units 2 to 4 are shared by both sides, which
made their channel noise common mode. At ss and 125 C they had given 18% of the noise power. The
capacitors and the OTA current are twice the first cut's (C1 = 7.7 pF, C2 = 11.3 pF plus the 4 pF
sampler, an 80 uA tail). The noise fell to 214, 209 and 222 uVrms at tt, ss and ff at 125 C, and
the power bench gave 2.67 mW at tt. But the common-mode loop at X, high range, code 15, fell to
43 degrees at ss and -40 C (``cmfb`` bench, schematic), against 72.5 in the first cut. The sinks'
output resistance had grown so much that the tails' took over. With every CMFB at X open, G2,
whose inputs and outputs are both on X, then closes a positive common-mode path through its tail,
and the broken loop starts at 180 degrees. A bypass of vcn and tails of L = 4 did not move the
margin. Halving the resistors gave 51 degrees and 228 uVrms (ff, 125 C).

Attempt 4, kept: resistors of W = 0.69, L = 1, about 1 kOhm (0.98 kOhm in the schematic's model,
0.88 kOhm as extracted, gm R about 0.26, 20 mV at ib = 10 uA). The loop at X, high range, code
15 then has 55 degrees at ss and -40 C and 65 to 74 degrees at the other corner ends, and the
noise bench gives 227, 229 and 231 uVrms at tt, ss and ff at 125 C (``signoff sim
signoff/nepta.toml noise --corner tt,ss,ff``, schematic). That meets the limit of 250 with 19 uV
to spare, short of the 225 that would leave room for the extraction. The input pairs are now about
half the noise power, so a further step needs more capacitance and current, and the power bench
already reads 2.67 mW of the 3 mW allowed.

The first cmc diode of attempt 3 was two devices of half a sink device's width. It copied 8% off
at ff, and the output common mode sat 37 mV low at code 0 and 125 C. The diode is now one sink
device, so every unit is an exact count of two.

Layout of gm_cell
-----------------

The faults below were met while drawing gm_cell (``layout/gm_cell.tcl``), and each was found by
Magic's or KLayout's DRC, by LVS or by the cmfb_cell bench on the extracted cell.

The first LVS run found every port shorted to the substrate and 187 devices for 158 placed. The
script measured each generator cell with ``select area``, which only selects inside the box, so
every device stood on a wrong reference and the outer ring's tap crossed the PMOS cascodes. The
script now selects the top cell before it measures.

The NMOS rows of the sinks, the input pair and the sense pair sat up to 18 um from the outer
substrate ring, past the 15 um of latch-up rule LU.2, and the 24 um mirror cascodes of the noise
sizes broke LU.3 the same way. Tap bars of diffusion, contact and li now cross the NMOS and PMOS
parts in the wiring bands. The guard rings first had li only over their contacts (li.5), and now
have 0.1 um more.

With the degenerated sinks, one tap bar ran over the head of the vcn bias resistor and shorted it
to vss, which LVS found. The bars now lie in the bands, and every resistor body keeps 0.6 um from
diffusion (poly.9, rpm.3).

The first extraction had 9.3 fF between dp and dn, whose tracks were neighbours. A quiet track now
separates the two sides of each differential net pair (dp and dn, inp and inn, outp and outn), and
4.7 fF remains, most of it in the pair's own drain stubs.

The common-mode loop of one extracted cell (``signoff sim signoff/gm_cell.toml cmfb_cell``) first
had 5.6 degrees less margin than the schematic. The sink-gate nodes h2 to h4 (26 to 31 fF each) cost
2.8 degrees and the CMFB's summing node cmp (19 fF) 2.4 degrees. The four sinks of a unit now stand
together with their gate switches, and the CMFB loads beside the sense pairs, and the layout costs
1 to 2.5 degrees. The cell is 168.5 x 68.1 um (11466 um2) against the 60 x 60 um budgeted in the
architecture, since the 56 bias units stand in one matched row and the mirror cascodes are 24 um wide.


A stale load in the one-cell CMFB bench
---------------------------------------

The row cmfb_pm_cell (one extracted gm_cell loaded as a third of node X) first gave 47.1 degrees
at ff and -40 C, high range, code 0. The bench still loaded a third of the first cut's 3.9 pF C1
after C1 had doubled. With a third of the present 7.7 pF behind three times its 175 Ohm, the
extracted cell gives 60.5 degrees at worst there (``signoff sim signoff/gm_cell.toml cmfb_cell``).
The bench now stops when nepta_lpf's C1 no longer matches its load. Before the stale load was
found, the layout's regrouping of the sinks and the CMFB loads had already cut the layout's cost
to the margin from 5.6 to 1 to 2.5 degrees, and halving the sense pairs' width was tried and
dropped, because the cell's output common mode then sat 210 mV high at code 15 and 125 C.

Saturation over a tone
----------------------

The headroom bench now reads ``|Vds| - |Vdsat|`` over a 1 MHz (low range) or 10 MHz (high range)
tone of 100 and 200 mVpp for every conducting device of the four extracted cells, at codes 0 and
15, at ss and ff (``signoff sim signoff/nepta.toml headroom --corner ss,ff``). The first cut's
deck read one half of G1 at a quiescent point. At ss a mirror unit of G3 left saturation by 23 mV
at code 0, high range, 200 mVpp, since vcp left only 0.3 V across the units. The vcp diode is now
L = 3, which leaves 0.35 V, and the worst at ss is +12 mV (a CMFB tail at code 15).

At ff and 125 C the cascodes of the wide-swing mirror diodes are in triode in every cell and case
(-463 mV on the extracted cells, ``signoff sim signoff/nepta.toml headroom --corner ff``). The
copy still holds (the output common mode stays within 20 mV in the function bench at ff), but the
row is missed.

Headroom at ff
--------------

The wide-swing diode needs its Vsg to cover its own Vdsat and its cascode's. At ff and 125 C the
lvt pfet's threshold is about 0.12 V, and at code 15 (106 uA with the PTAT reference) the diode's
Vsg is 0.63 V against Vdsat of 0.47 V for the diode and 0.37 V for the cascode, so the stack has
no room whatever sets vcp. Three attempts are recorded in ``doc/records`` (schematic gm_cell,
operating point, vcp from an ideal source swept over every level a bias could give):

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff 125 C, code 0
     - ff 125 C, code 15
     - Cost
   * - 1: any vcp, sizes as committed
     - -57 mV
     - -105 mV
     - none
   * - 2: diode cascode W 96, L 0.5
     - -63 mV
     - -110 mV
     - the units, with their own cascodes, then limit
   * - 3: diode and units W 20, L 1, all cascodes W 96, L 0.5
     - +37 mV
     - +29 mV
     - the mirror's lag at 11 MHz doubles (4.8 to 10.3 deg at ss, 7.4 to 17.5 at ff), and the
       right vcp moves 0.32 V between codes

Attempt 3 opens 30 to 50 mV at the quiescent point only, before the row's tones, and with an
ideal vcp that no bias tracks to that precision. Its mirror pole would take the high range's
phase spread over corners from 2.6 to 7.2 degrees. Removing the diode cascodes saturates the
diode but loses the copy: G falls 26% at ss and 12% at ff, code 0. The row therefore stays unmet
at ff with its figure, marked out of reach with these records. At ss it holds (+12 mV, a CMFB tail
at code 15). At ff and code 15 the CMFB tails also sit 71 mV under Vdsat at the quiescent point,
which is the same cause as the output common mode rising with the code.

Crossings at 125 C
------------------

The crossing sweep (``make crossings`` at 6624cb5, extracted gm_cell, ``doc/crossings.rst``) found
the hot corners worse than the ff sign-off corner suggests. At tt, 125 C and 1.62 V the headroom
bench reads -448 mV, on G3's
output cascodes at code 15, and the low range's output common mode sits 21 to 34 mV above vcm at
125 C for tt, ss and fs, outside the start-up row's 20 mV band. The cause is vcp. It comes from a
weak lvt diode (W 1, L 3) at a high current density, whose Vsg grows with the mobility's fall. On
one schematic gm_cell at its operating point, at tt, 125 C, 1.62 V and code 15, vcp sits 1.49 V
below vdd against a best of 1.15 V (``doc/records/headroom_window.sh tth 15 1 committed``). At 1.62 V
that squeezes the output cascodes. With an ideal vcp the least margin there is still -49 mV at
code 15 and -1 mV at code 0 (``doc/records/headroom_window.sh tth 15 1 committed``, operating
point), so a tracking bias narrows the miss but cannot close it in this mirror at 1.62 V and
125 C. Shortening the vcp diode does not help either: at L = 1.5 the units leave saturation at
ss, -40 C, code 0 (-2 mV), and at tt, 125 C the output cascodes still sit at -88 mV and the vcn
bias device MBS at -201 mV (``doc/records/headroom_margins.py`` with the variant
short_vcp_diode, schematic, operating point). The fix to
try is a replica bias for vcp, a unit replica in triode under a cascode replica, which tracks
the units' Vdsat over temperature.

The common-mode offset at 125 C is only partly vcp. One schematic cell wired as G2 gives the
filter's figures at code 9 in the low range (+23.0 mV at tt, 125 C, 1.62 V and +14.4 mV at ff,
125 C, against 22.9 and 14.1 in the sweep). With the vcp diode at L = 1.5 they fall to +18.8 and
+3.2 mV (``doc/records/cell_common_mode.py``). The rest at tt is the copy error of the diode, whose
cascode is in triode there, most likely, so the CMFB must take up the difference. The misses are listed in
``signoff/pending``.

Trim decoder glitch on a live range switch
------------------------------------------

The first decoder selected the code first and then decoded it. In transistors, a live range switch
from code 7 to code 8 glitched the held bit therm_8 by 1.3 V. The decoder now decodes trim_lo and
trim_hi apart and selects each bit with one mux2 cell, which the synthesis script checks by count.
Held outputs then move by less than 0.01 mV.

Slow operating points in the trim search
----------------------------------------

Each operating point of the whole IP took about 5 s, because ngspice's direct Newton step failed
after about 380 iterations and gmin stepping followed. The benches set the trim pins by altering
their sources, since each ``reset`` reloads the circuit. The filter sessions and the bias_dac deck
now skip the direct step (``noopiter``) and use KLU, which takes an operating point to about 0.9 s
with the same gmin stepping, and responses equal to about 1e-11 (extracted gm_cell, runs at tt
timed alone with ``signoff sim ... -j 1``). The noise bench returns to the
default solver for ``.noise``. Each run now trims and measures in one session, and the THD
transients step at 4 ns, which moves THD by at most 0.001 dB against 1 ns (tt, ss, ff and ff at
-40 C). From those single runs times the run counts, a whole sign-off went from about 314 to about
130 run-minutes. The clean-clone CI run of 32783dd took 25.5 minutes on 8 cores.

Operating points from ngspice's transient fallback
--------------------------------------------------

In the first full sign-off run, several dcgain runs at -40 C stopped, because the session refused
every operating point that ngspice had found only by its transient fallback (a fallback can leave a
latched circuit, as in the note on the fixed cmc current). The refusal was right in kind but too
broad. Where the fallback is taken, the benches now run ``op`` again and read both sides of X and
Y: within 0.1 V of vcm the bench goes on and prints a note; otherwise it stops with the levels
found. The headroom deck makes the same check after each operating point and reports a margin of
-1 V for a latched one.

Decoder flow without its output drivers
---------------------------------------

The first run of the stock OpenROAD flow on trim_dec removed all 19 buffers of the synthesised
netlist in timing-driven placement, and port buffering then put a clkdlybuf4s15_1 delay cell on
every pin (RSZ-0026 to RSZ-0028 in the placement log). The buffers are the drivers that the
synthesis script sized for the range switches and the DAC legs. The flow now runs with
``GPL_TIMING_DRIVEN = 0`` and ``DONT_BUFFER_PORTS = 1``, and the routed netlist has the same 79
cells as the synthesised one (``make flow`` at 8ac35d8).

Planted faults and the rows that catch them
-------------------------------------------

A thermometer bit off by one was the first planted logic fault. It ties a mux input to 1, and the
gate netlist has no tie cells, so ``synth/gates_to_spice.py`` stopped and the build failed before
any bench ran. The logic fault is now the range select swapped, which synthesises cleanly and which
the logic bench fails with 480 mismatches on the RTL and on the gates.

A strap across the first output cascode of each mirror in the drawn cell was meant to fail the DC
gain rows. It moved the DC gain by only 0.07 dB at ss and 125 C (-0.481 against -0.409 dB in the
low range, ``signoff sim signoff/nepta.toml dcgain --corner ss --at temp=125`` on commit 821e4de,
extracted), because the bare
unit's small-signal output conductance is still small there. Its large-signal copy is what moves:
without the cascode the unit copies at the output's drain voltage, and the low range's gm_eq rises
16 to 20%. The fault therefore names the row mirror_ratio, which it fails at tt, ss and ff (3.51 to
3.58 against 3.9 to 4.1, ``gm_cell`` bench on the same commit).

Stretch rows
------------

The two stretch rows pull the input pair in opposite directions. A wider pair runs further into
weak inversion, where its gm grows faster with the bias current, so the top trim code gains more
than the middle codes and the trim window moves down. A narrower pair has a wider linear range, but
the trim then raises its current to reach the same transconductance, and the output mirrors copy
that current four times in the high range.

For cutoff_top (29.4 MHz extracted with W = 9 um), 36 tail units and lead resistors 25% lower each
gained 4 to 5% on the schematic but cost 3.3 and 4.5 degrees of the CMFB margin at ss and -40 C,
which had 1.8 degrees to spare as extracted. The pair at W = 10.5 um gives 32.1 MHz as extracted,
0.6 degrees more CMFB margin and 2.46 mW, and the fast part still trims at code 1 in the high
range. It costs THD, and was kept (``doc/records/cutoff_top_attempts.txt``). In the CI runs of
d0eff14 (W = 9 um) and 8d1a672 (W = 10.5 um), both extracted, thd_ff_cold went from -45.5 to -43.4
dBc and the worst mismatch sample of the thd row at tt from -48.9 to -44.1 dBc, both still met,
while cmfb_pm rose from 51.8 to 52.4 degrees, the noise fell from 237 to 228 uVrms and the power
from 2.69 to 2.46 mW.

thd_200 was -38.1 dBc at ss on the schematic with W = 9 um and is -35.6 with W = 10.5 um. A pair
of W = 7.5 um gives -43.7 dBc at ss, but the power bench then reads 3.85 mW at tt, and W = 6 um
loses the trim at ss as well. Within the 3 mW limit this pair cannot reach -40 dBc at 200 mVpp
(``doc/records/thd_200_attempts.txt``).

Model biquad transient stalled
------------------------------

The first model wrote each capacitance as ``c * ddt(V)``, with c following the range and bias
pins. One cell and every AC run were fine, but the transient of the model biquad with the decoder
took picosecond steps from t = 0 and stopped with "Timestep too small". Each capacitance is now a
charge, ``ddt(c * V)``, and the transient takes 59 points for 200 ns, as the transistors do, with
the AC fit unchanged (one model biquad transient at tt at commit 89a3a68, beside the transistors'). The stall had also run into the session's 600 s time-out, after which every
later case of ``make model_records`` failed and the run ended without a record. Each case,
including the response sweep, now records its own failure, and the run goes on.

Model response beyond 150 MHz
-----------------------------

Above about 100 MHz each integrating capacitor's series resistor takes over, and each integrator
flattens at gm R, so the extracted low range holds near -60 dB from 250 to 500 MHz (-59.7 dB at
250 MHz and -61.2 dB at 500 MHz, tt, ``doc/model_response.csv``). The cascoded mirror has a complex
pole pair and keeps about 70% of its gain out to 500 MHz. The model's mirror is two real poles
fitted up to 40 MHz, near 450 MHz, which take about 3 dB from each cell in the path, so the model
keeps falling (-79.9 dB at 500 MHz). With its mirror poles removed, a scratch run of the model at tt
flattened near -57 to -61 dB between 250 and 400 MHz. The model is meant for the passband and the
decade above it, not beyond about 150 MHz.

Command benches refused the schematic
-------------------------------------

With ``signoff sim --schematic``, every command bench stopped before simulating, because the
reader of the netlist's heading (``nepta/netlist.py``) wanted the line ``* gm_cell`` right above
``.subckt gm_cell``. On the schematic, signoff puts gm_cell's own subcircuits (ota_cm, cmfb_dda)
between the two. The reader now passes over whole subcircuits and blank lines there and still fails
on any other line, with tests for both. The stretch attempts ran on the schematic after this fix.

Noise density from the wrong plot name
--------------------------------------

The noise bench's first density write named the plot ``noise1``, which the whole-IP session does
not have, so every noise run failed (``signoff sim signoff/nepta.toml noise --corner tt``). The
spectrum is the plot just before the totals that the analysis leaves current, so the bench now
takes ``setplot previous`` and checks the plot's name when it reads the file back.

CI time with the model, the flow and the faults
-----------------------------------------------

The first CI run with the model bench, the decoder flow and three planted faults took 35 minutes
(8d1a672, with two other simulations running). Runs start in the order of the rows, and the
project's start-up rows, the longest after the function bench, were last, so they ran alone at
the end. The project's rows now start with start-up, headroom and the DAC. The next two CI runs
on an idle machine took 28.6 and 25.6 minutes (553da44 and 6d5c667).

The output stack at 125 C
-------------------------

We studied one gm_cell at every process corner at -40 and 125 C and 1.62 V, codes 0 and 15
(``doc/records/headroom_hot_4_stack_study.txt``, script ``doc/records/stack_study.py``). Against
the committed cell, mirror units twice as wide, cascodes four times as wide at L 0.35, a vcp diode
at the units' length, bias units of W 20 and a CMFB with split tails brought every output unit,
cascode, sink and tail to at least 23 mV in saturation at every crossing, and the output common
mode within 21 mV of vcm at codes 0 and 15. The wide-swing diode cascodes at ff and fs, 125 C still
cannot saturate. Three findings on the way:

* Cascodes six times wider at L 0.7 doubled the mirror's lag at 20 MHz, since a cascode near weak
  inversion keeps its gm while its gate area grows. L 0.35 keeps the lag within 1.5 degrees.
* At code 15 and 125 C the common mode sat 65 to 90 mV above vcm because the CMFB's tails were in
  triode. The W 3 sense pairs need 0.85 V of Vgs at 2.65 times their nominal current. A W 9 pair
  on one tail took 9 degrees of the loop's margin, and split tails with 0.69 x 8 um of poly between
  them gave the headroom of the wide pair at the loop gain of the narrow one.
* CMFB loads at L 0.7 put 10 to 25 mV on the common mode at every corner, because the copy and the
  diode sit 0.35 V apart. At L 1 the error is under 5 mV.
* A vcp from a replica unit and cascode with both gates on vcp put the replica unit 100 to 350 mV
  into triode, and the units with it, since the cascode's Vsg is above the hot unit's threshold. A
  plain diode at the units' length (W 1.1, L 0.5) tracks them instead.
* MBQ and MBS at L 0.5 made vcn rise with the supply, and the sink cascodes fell 35 to 53 mV into
  triode at ss, 125 C, 1.98 V. At L 1 vcn follows the supply less.

The change was drawn (``doc/records/headroom_hot_4_stack.patch``, DRC and LVS clean, 245.6 x 89.3
um) but not kept. On the extracted cell the thd row's five samples failed in every variant that
keeps the noise row: -36.7 dBc with the pair at W 10.5 and -39.3 dBc at W 9, where the committed
cell gives -44.1 dBc. The failing samples sit 33 to 35 mV off at their operating points, against
14 mV at most for the committed cell's five. Each drawn variant is a new draw of the five samples,
since the extracted netlist's devices change, and four of the five draws held one such sample, so
the wider stack most likely spreads the offset further. In a fresh operating point of one of these
netlists with mismatch left on one device group at a time, the mirror diodes and units gave 11 of
its 13 mV. A pair of W 8 passes THD (-42.5 dBc) but leaves the OTA's tail 10 mV in triode at ss,
125 C, code 15, and a W 9 pair takes the noise row to 250.1 uVrms at ff and 125 C. Sinks of twice the area cost the loop 10
degrees (44.6 at ff and -40 C, extracted).

Offset over mismatch
--------------------

With mismatch on one device group at a time (every other device given a large ``mult``, which in
the kit's models scales mismatch alone), the committed cell's output offset at tt, code 7, comes
from the PMOS mirror diodes and units (9.7 mV rms over ten samples, about 75% of the variance),
the sinks (3.8 mV), the input pairs (2.6 mV) and the sink resistors (1.4 mV), on the schematic. So
the sinks cannot give the thd row 6 dB of margin on their own, and every sink size that halves
their share lost the common-mode loop's margin (46 degrees with 2 kOhm of degeneration, 32 to 45
degrees with twice or four times the area). The thd bench prints the offset (``offset_mv``, the
mean of v(outp) - v(outn) over the periods that it analyses) for the datasheet.

Function bench tones
--------------------

The function bench now reads its windows 0.4 us long (3.5 to 3.9 us and 4.9 to 5.3 us, switch at
4 us) and stops at 5.31 us, which took its CPU time down by 22 to 30% with every row's figure
within 0.05 dB (``signoff sim signoff/nepta.toml function`` at tt, ss and ff on 23bded8, extracted,
old deck against new). It also prints the AC gain of each passband tone at the same code and point. The
transient reads up to 0.35 dB below the AC at ss and -40 C in the high range, because the four
tones together (100 mV peak, differential) compress the gain. At a tenth of their level the two
agree within 0.003 dB.

Crossing rows out of their own conditions
-----------------------------------------

The crossings run of 446c54c judged the row cutoff_typ_lo at ss, -40 C, 1.62 V and found it missed
(5.6%). The row states the typical part at 27 C and 1.8 V, but only its corners list said so, and
the crossings judge a row out of its conditions by its ``at`` lists alone. The typical-part rows
now carry ``at = {temp = [27], vdd = [1.8]}``, and ``benches/crossings.py --judge-again`` judged
the same runs again without simulating them. The held-code row at -40 C (cutoff_temp_lo, 30%) is
met there.

Common-mode figures cut from the crossings table
------------------------------------------------

The headroom bench first printed the output common mode of every case as a figure (32 of them).
signoff's summary line of a run shows about 30 figures and counts the rest, so the crossings
script, which reads that line, would have lost ``sat_margin_mv``'s neighbours and
``cm_offset_mv``. The per-case common modes are now plain lines in the bench's log, and
``cm_offset_mv`` (the largest) is the one figure.

Locked limits for the drawn DAC
-------------------------------

The first CI run of this work failed on signoff's ``lock`` check, since the shared lock had gained
``bias_dac.limits.toml`` and the project had not copied it. It is now copied unchanged, and
bias_dac, which is not drawn yet, stands in ``signoff/pending``.


Sink-gate switches below threshold at 1.62 V
--------------------------------------------

At ss with low resistors and capacitors, -40 C and 1.62 V, the CMFB loop at X had 43.6 degrees
of margin in the high range at code 15 (row cmfb_pm_rc_low, extracted, signoff sim at 86c151c).
The switches MH2 to MH4 pass cmc, about 0.85 V there, to the gates of sink units 2 to 4 with
their own gate at vdd. At 1.62 V they sat just below threshold, 41 kOhm each, and with the four
sink gates behind each that put a pole near 65 MHz, over the loop's crossover of about 50 MHz.
Their resistance falls twentyfold by 1.8 V, so the margin fell with the supply, and the low range,
which has no switch in its loop, kept 87 degrees. The capacitors' low corner raised the crossover
towards that pole. The switches are now three times as wide (W 5.04), which gives 55.9 degrees at
the same point on the extracted cell (CI run of deffdea). A second cmc diode, a weaker or degenerated sense pair and
longer lead resistors each gave 2 to 5 degrees on the schematic and left the fall with supply in
place (``doc/records/cmfb_pm_rc_low_study.txt``).

THD over mismatch cold
----------------------

The thd row runs its five samples at tt and 27 C, and the cold rows run without mismatch, so no
run had put the two together. The row thd_cold_samples does: the thd row's samples at ss (-40 C,
1.62 V) and at ff, -40 C, 1.98 V. On the extracted cell it gives -34.95 dBc at ff, sample 4, and
-39.9 at ss (signoff sim at 86c151c). The failing samples' output sits 10 to 14 mV off zero. X's
current offset, from the mirrors and sinks of G1, G2 and G4, must be taken up by G4's pair, whose
input is the output, so that pair runs off balance, and its curvature, largest cold and at ff's
low trim codes, turns the offset into second harmonic. Even a 2.9 mV sample reaches only -40.8 dBc
at ff.

Three attempts were run on the schematic with ten samples at each corner
(``doc/records/thd_cold_*.txt``). A longer pair (L 2.65) is more linear but needs more current for
the same gm, which the high range's four units copy, so the power at tt reaches 3.23 mW. Mirror
devices of twice the area (W 14, L 0.7, cascodes W 12, L 0.35) cut the offset by a fifth, and
that is the most area that the high range's lag of 15 degrees at 20 MHz allows. Both together
reach -37.6 dBc at ff, 2.4 dB short, and go 0.7 degrees over the lag budget. The row stays
unmet, and the committed sizes are kept.

A fourth corner in the sign-off
-------------------------------

The row cmfb_pm_rc_low needs ss with low resistors and capacitors, so signoff/nepta.toml has a
corner ss_rc_low, and every row without its own corner list runs there too. Two scripts read
corners by name and broke on it. The crossings script added its own ss_rc_low, which signoff would
have refused as a second corner of that name, so it now adds only the corners that the project
lacks. The datasheet's model plot took a run's corner as the folder name up to the first
underscore, which would have drawn ss_rc_low's transistor cutoffs over ss's. It now cuts the name
at "_temp_". The corner and the cold THD samples add about 30 run-minutes, and the filter's
benches summed to 148 run-minutes in the CI run of deffdea, over the plan's 120. The same runs as
in the CI run of 140329f took 1.4 to 1.5 times as long on that machine, and nothing was cut.
