Nepta design
============

Nepta is a Tow-Thomas biquad of four equal transconductors with grounded MIM capacitors on both
sides of its two integrator nodes, X and Y. G1 drives X from the input, G2 loads X and sets Q, G3
integrates X onto Y, and G4 feeds Y back to X. With all four equal,

.. math::

   H(s) = \frac{G^2}{s^2 C_1 C_2 + s C_2 G + G^2}, \qquad
   \omega_0 = \frac{G}{\sqrt{C_1 C_2}}, \qquad Q = \sqrt{C_1 / C_2}.

C1 is 7.7 pF of MIM a side (six units of 25.22 um). C2 is 11.3 pF of MIM (nine units of 24.9 um)
plus the 4 pF a side of the ADC's sampling stage, so Q is about 0.71 and the -3 dB frequency
equals f0. The units stay under the 30 um that the kit's MIM generator draws. The cutoff is set
by G, and G by the bias current, which the trim code scales. The capacitors are twice the first
cut's, with twice the current, because the input noise power falls as 1/C at a fixed cutoff.

Each capacitor sits under a poly resistor (175 Ohm under C1, 120 Ohm under C2, a 1.3 ns zero).
The OTA's mirror pole lags each transconductor's output current, by 4.8 degrees at 11 MHz in the
high range at ss and -40 C and 7.4 degrees at ff and 125 C (one schematic cell at 10 uA of ib,
``doc/records/mirror_lag.sh``). That lag raises Q and the high range's cutoff, and the zero of
the resistor and the capacitor gives the phase back.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - inp, inn
     - in
     - differential input at vcm, from a source of about 1 kOhm a side
   * - outp, outn
     - out
     - differential output at vcm, into the ADC's sampling stage (2 pF differential in track)
   * - vcm
     - in
     - 0.9 V common mode from the ADC's reference
   * - iref
     - in
     - 10 uA at 27 C into the IP, proportional to absolute temperature, within the range that the datasheet gives under operating conditions
   * - trim_lo[3:0], trim_hi[3:0]
     - in
     - trim code of each range, static CMOS levels, code 0 is the lowest current
   * - range
     - in
     - 0 selects 5 MHz, 1 selects 20 MHz; it may switch while the filter runs
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V

Transconductor
--------------

Each transconductor (``gm_cell``) is a current-mirror OTA, ``ota_cm``, with its own common-mode
feedback, ``cmfb_dda``. An lvt NMOS pair (two devices of W = 10.5 um, L = 2.25 um a side, 40 uA a
side at code 7.5) feeds two PMOS diodes, and each diode drives an output mirror of four unit
devices. The cell's transconductance is gm_eq = M gm1/2, where gm1 is that of one side of the pair
and M is the count of active mirror units, 4 in the high range and 1 in the low range. It is
defined as half the differential output current, with the outputs held at vcm, per volt of
differential input, which is how the gm_cell bench and the model measure it. Each side's output
then carries gm_eq times the differential input, so with C1 and C2 taken a side, the G of the
equations above is 2 gm_eq = M gm1. At code 8 in the low range the gm_cell bench gives gm_eq =
208 uS at tt (extracted, CI run of 6d5c667).

In the low range three units of each mirror have their gates switched from the diode to vdd, and
their cascodes are switched off with them, so M = 1 and one tail current serves both ranges. The
output sinks are four units as well and switch with the mirror units. Their gate, cmc, is driven
by a fixed cascoded diode that takes the CMFB's current, so the sinks follow the 4:1 change of the
mirror. Each sink unit is two devices of the diode's size, and every sink device and the diode
have about 1 kOhm of poly under their sources. That degeneration cuts the sinks' channel and flicker
noise while the copy stays exact. The sink gates of units 2 to 4 are switched by one switch a unit
for both sides, so the switches' own noise is common mode. At 1.62 V and -40 C a switch passes cmc
just below its threshold, so it is wide (W 5.04 um) to keep its resistance and the pole that it
makes with four sink gates away from the common-mode loop's crossover.

The diodes are cascoded like the mirror units (a wide-swing diode), so that a diode and a unit see
the same drain voltage. The cascodes are long (L = 0.7 um) because the hot lvt devices have the
least output resistance at ff and 125 C, where short ones let the copy drift and the output common
mode with it (design notes, output common mode 25 mV high at ff and 125 C). Each unit has its
own cascode, which keeps the current density of the active units the same in both ranges. Every current ratio is a count of
identical single-finger devices, because the kit's multi-finger models do not scale by nf.

The CMFB is a differential-difference pair: outp against vcm and outn against vcm, each pair with a
20 uA tail from the OTA's bias diode. Its output has a pin of its own (cmfb), which the biquad
joins to the cell's cmc, so a bench can break the loop outside the cell. The sense currents sum in a PMOS diode whose copy flows into the
cmc diode. The vcm sides drain into a dummy diode of the same size, so that both devices of a pair
see the same drain voltage and the pair adds no offset of its own. Node X carries the CMFBs of G1, G2 and G4, and its loop has three times the gain of one
cell's, so the loop is judged per node.

G1 and G4 share their mirror diodes (dp, dn). One mirror then carries the current of both input
pairs, and the DC gain is the ratio of two NMOS pairs rather than of two PMOS mirrors.

ADC interface
-------------

Every row is defined with the ADC's sampler in track, where its 4 pF a side is part of C2. In
use the sampler holds for part of each period, so C2 loses that share, and at each return to
track the hold capacitor's old charge kicks node Y. C2's on-chip part (11.3 pF) is now almost three
times the sampler's, which keeps the kick small. ``make sampler`` runs the whole filter at tt on
the extracted gm_cell with a sampler of kit devices (an lvt transmission gate and a 4 pF MIM a
side) clocked at 100 MS/s, 5 ns in hold and 1 ns edges, with a passband tone in each range. The
record (``doc/sampler_run.csv``, made by ``make sampler`` at d4b1b3e, extracted) gives a kick of 4.6 mV in the low range and 7.3 mV in the high
range at the hold-to-track edges, and a settled error at the end of track of 1.7% and 2.6% of the
tone. The ADC should therefore sample at the end of a track phase of at least 5 ns, at 100 MS/s or
slower. An output stage that isolates the sampler would remove the error, and it is not part of
this design.

Bias and trim
-------------

The bias generator, ``bias_dac``, copies iref into a base of eight strings and fifteen switched
legs, whose lengths set a geometric law, ib = 0.5 iref 4^(code/15). Each step is then 9.68%, and
the span is 0.5x to 2x. A cascoded PMOS mirror copies the trimmed current to the four outputs
ib1 to ib4. The decoder, ``trim_dec``, decodes trim_lo and trim_hi into thermometer codes and
selects each bit with one mux2 cell, so that a live range switch cannot glitch a held bit.

Production trim reads a handful of AC points for a code: one at a hundredth of the target for the
reference, and seven from 0.88 to 1.12 of the target. It bisects on whether the code's cutoff lies
above the target, then takes the nearer of the two codes around it. It lands on the code that a
search over all sixteen would pick, and it says so when no code can reach the target.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - form
     - figures
   * - cutoff
     - command: trims both ranges at 27 C and 1.8 V, then AC at the run's supply and temperature
     - fc_lo_err_pct, fc_hi_err_pct, the codes, and the errors at code 8
   * - dcgain
     - command: trims, then AC at 100 Hz
     - gain_lo_db, gain_hi_db
   * - thd
     - command: trims the low range, then a 1 MHz transient at 100 and 200 mVpp
     - thd_dbc, thd200_dbc
   * - noise
     - command: trims the high range, then .noise from 1 kHz to 20 MHz
     - vn_uvrms and the five largest contributors
   * - cmfb
     - command: breaks every CMFB of a node at its cmc wire, with a voltage and a current injection
     - pm_deg, the worst of X and Y (with and without the load), both ranges, codes 0 and 15
   * - power
     - command: trims the high range, then a transient
     - p_mw
   * - top
     - deck: code 15, high range
     - fc_hi_mhz
   * - function
     - deck from a supply ramp: low range with two tones, range switched live, high range with two
       tones, unequal codes
     - rejection_db, startup_us
   * - headroom
     - deck: codes 0 and 15, both ranges, 35 mV of input
     - sat_margin_mv
   * - bias_dac
     - deck: all 16 codes
     - ratio_lo, ratio_hi, step_max_pct, step_min_pct, match_pct
   * - gm_cell
     - deck: one cell from the DAC at code 8, outputs held at vcm
     - g_lo_us, g_hi_us, mirror_ratio, lag_hi_deg
   * - logic
     - command: the decoder's Icarus testbench and reset test, RTL and gates
     - failures, x_outputs
   * - flow
     - command: the decoder placed and routed by the stock OpenROAD flow, OpenSTA at the slow and
       fast corners with a 5% derate
     - violations, slack_slow_ns, slack_fast_ns
   * - model
     - command: fits the Verilog-A model to one gm_cell and the DAC at the run's corner, then the
       model biquad against the transistor biquad at codes 0, 8 and 15
     - fc_lo_err_pct, fc_hi_err_pct and every parameter

Every bench drives iref from a PTAT source, vcm through 1 kOhm, the input through 1 kOhm a side,
and loads the outputs with the sampler in track. The command benches share their deck and trim code
(``nepta/bench.py``), and they set the trim pins by altering their sources, so a search keeps its
mismatch sample and never reloads the circuit.

Model
-----

``model/gm_cell.va`` describes gm_cell by its equations: gm_eq in each range with the pair's
tanh compression, the mirror diodes as real nodes (so G1 and G4 can share them), the mirror's lag
as two equal poles, the output conductance and capacitance of each range, and the common-mode
loop through cmfb and cmc. Every bias-dependent quantity follows a law in the bias current, so
the model can be trimmed. The model bench (``nepta/model.py``) fits it to one extracted cell and
the DAC at the run's corner and compares the two biquads' cutoffs at codes 0, 8 and 15. ``make
model_records`` runs the records that are too long for CI on the model, and the datasheet plots
them. The model follows the transistors in the passband and the decade above it, and falls away
from them beyond about 150 MHz (design notes, model response beyond 150 MHz).

Decoder flow
------------

The decoder's gate netlist, the one that the logic bench simulates, goes through the stock
OpenROAD flow for sky130hd (``make flow``, ``flow/config.mk``) at the slow and fast corners. The
decoder has no clock, so its pin-to-pin paths are timed against a virtual clock of 10 ns, one ADC
sample at 100 MS/s, which bounds how long a live range switch takes to reach every output
(``flow/trim_dec.sdc``). OpenSTA then reads the routed design with one corner loaded at a time and
a 5% derate, and the flow bench reads the route's violation counts and both slacks.

Planted faults
--------------

Each fault is a patch in ``tests/cases/`` that signoff applies to a copy of the project, and the
named row must fail there while it passes on the clean project.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - fails
   * - ``gm_cell_layout_uncrossed_mirrors.patch``
     - the drawn mirrors without their cross-over to the outputs
     - LVS of ``signoff/gm_cell.toml``
   * - ``gm_cell_layout_strapped_cascodes.patch``
     - the first output cascode of each mirror strapped drain to source in the drawn cell, which
       moves the model's transconductance and output conductance
     - mirror_ratio
   * - ``bias_dac_swapped_legs.patch``
     - two DAC legs on each other's thermometer bit, which changes only code 14, above every code
       that the sign-off's parts trim to
     - dac_step
   * - ``trim_dec_swapped_range.patch``
     - the decoder's range select swapped
     - logic_bench
