# Nepta

Nepta is a second-order gm-C anti-alias filter for the vibration and current-sense channel of a
motor-drive chip, placed ahead of the channel's sampling ADC. A range pin selects a 5 MHz or a
20 MHz cutoff, and a 4-bit bias trim per range, set once at test, holds each cutoff within 5%. It
runs from 1.62 V to 1.98 V and from -40 C to 125 C on SKY130, and every block is built from the
kit's devices.

```
 trim_lo[3:0] trim_hi[3:0] range
        |
 +----------+ therm[14:0], rng, rng_b
 | trim_dec |---------+----------------+
 +----------+         |                |
       +----------+   | ib1..ib4       | to every gm_cell
 iref->| bias_dac |---+                |
       +----------+
        Rs       +----+    X    +----+    Y
 vin --/\/\----->| G1 |---+---->| G3 |---+----> outp, outn --> ADC sampling stage
                 +----+   |     +----+   |
                   | dp, dn tied         |
                 +----+   |              |
           Y --->| G4 |---+              |      C1 on X, C2 on Y, a side
                 +----+   |              |
                 +----+   |              |
           X --->| G2 |---+              |
                 +----+
```

The four transconductors form a Tow-Thomas biquad. Each is a current-mirror OTA whose output
mirror has four unit devices, and the range pin switches three of them off, so one tail current
serves both ranges. The bias DAC scales a PTAT reference by 0.5 x 4^(code/15), which gives steps of
9.7% from 0.5x to 2x. G1 and G4 share their mirror diodes, so the DC gain is the ratio of two NMOS
pairs. The design itself is described in [doc/design.rst](doc/design.rst).

## Results

These figures come from `signoff run signoff/nepta.toml` on commit 709b991, the run that CI makes,
copied from its table. Every figure is from the schematic (transistors with junction areas and
estimated wire loads; nothing is drawn yet). Each is the worst value over the row's corners,
temperatures, supplies and mismatch samples, and "where" names the run that gave it. The cutoff
rows are after the production trim at 27 C and 1.8 V, and the temperature rows hold that code. Stretch rows gate nothing, and every row that is missed
or not measured yet stands in `signoff/pending` with its reason.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| cutoff_lo | at least -5, at most 5 | -3.4393 | % | tt temp=27 vdd=1.62 sample 2 | met on the schematic |
| cutoff_hi | at least -5, at most 5 | -2.485 | % | tt temp=27 vdd=1.62 sample 4 | met on the schematic |
| cutoff_temp_lo | at least -30, at most 30 | -11.058 | % | ss temp=125 | met on the schematic |
| cutoff_temp_hi | at least -30, at most 30 | -9.9227 | % | ss temp=125 | met on the schematic |
| dc_gain_lo | at least -0.5, at most 0.5 | 0.28526 | dB | tt temp=-40 sample 1 | met on the schematic |
| dc_gain_hi | at least -0.5, at most 0.5 | 0.28869 | dB | tt temp=-40 sample 1 | met on the schematic |
| thd | at most -40 | -48.344 | dBc | tt sample 2 | met on the schematic |
| thd_200 | at most -40 | -37.161 | dBc | ss | missed on the schematic (stretch) |
| noise | at most 250 | 366.85 | uVrms | ss temp=125 | missed on the schematic |
| cmfb_pm | at least 50 | 72.518 | deg | ss temp=-40 | met on the schematic |
| power | at most 3 | 1.594 | mW | tt | met on the schematic |
| cutoff_top | at least 30 | 29.118 | MHz | tt | missed on the schematic (stretch) |
| function_tt | at least 30 | 37.529 | dB | tt | met on the schematic |
| function | at least 30 | 37.529 | dB | tt | met on the schematic |
| startup | at most 10 | 1.615 | us | ss | met on the schematic |
| model_lo | at least -3, at most 3 | - | % | - | not measured |
| model_hi | at least -3, at most 3 | - | % | - | not measured |
| logic_bench | at most 0 | 0 |  | tt | met |
| logic_reset | at most 0 | 0 |  | tt | met |
| flow_violations | at most 0 | - |  | - | not measured |
| flow_slack_slow | at least 0 | - | ns | - | not measured |
| flow_slack_fast | at least 0 | - | ns | - | not measured |
| dac_step | at most 10 | 9.6954 | % | ss | met on the schematic |
| dac_step_samples | at most 10 | 9.8576 | % | tt sample 2 | met on the schematic |
| dac_ratio_lo | at least 0.475, at most 0.525 | 0.49046 |  | tt sample 2 | met on the schematic |
| dac_ratio_hi | at least 1.9, at most 2.1 | 1.9758 |  | tt sample 2 | met on the schematic |
| dac_match | at most 3 | 1.5254 | % | tt sample 6 | met on the schematic |
| thd_ff_cold | at most -40 | -45.696 | dBc | ff temp=-40 | met on the schematic |
| headroom | at least 0 | 28.473 | mV | ss | met on the schematic |
| mirror_ratio | at least 3.9, at most 4.1 | 3.9664 |  | ff | met on the schematic |
| cutoff_lo_process | at least -5, at most 5 | -2.4339 | % | ff temp=27 vdd=1.62 | met on the schematic |
| cutoff_hi_process | at least -5, at most 5 | -2.1238 | % | ss temp=27 vdd=1.62 | met on the schematic |

Untrimmed, at code 8, the same runs of the cutoff bench at 27 C (tt with its mismatch samples, ss
and ff, each supply) spread from -4.9% to +14.6% in the low range and from -2.1% to +26.8% in the
high range, which the trim brings within -3.4% to +2.5%.

## Use

Two commands do everything on a fresh machine of this kind:

```
make filter         # builds everything, trims both ranges at typical, prints each code and cutoff
make test           # the product tests
```

Both install the pinned Python packages into `.venv` first. `.venv/bin/python -m nepta filter
--corner ss --range hi` trims at another corner of the sign-off table, for one range, and `make
signoff` runs the whole sign-off, as CI does in `.ci/run`. `make layout` draws gm_cell into
`build/layout/` (the picture below is `make layout_png`).

Three records are too long for CI and run as make targets, with their results committed:

| target | what it runs | record |
|---|---|---|
| `make sampler` | the whole filter with its ADC sampler clocked at 100 MS/s, both ranges, tt | `doc/sampler_run.csv` |
| `make crossings` | the function and headroom benches at process, temperature and supply ends beyond the sign-off corners | `doc/crossings.csv` |

The project needs these tools, which the machine's image carries: ngspice, xschem, Magic, Netgen,
KLayout, Yosys, Icarus Verilog, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. Python packages are pinned in `requirements.txt`, and make installs them into
`.venv`.

## Sign-off

`signoff run signoff/nepta.toml` judges the filter against the specification's locked limits in
`signoff/nepta.limits.toml`, with gm_cell simulated as Magic extracts it from its layout.
`signoff run signoff/gm_cell.toml` judges the drawn cell alone: DRC in Magic and in the kit's
KLayout deck, LVS with Netgen, and the common-mode margin of one extracted cell
(`signoff/gm_cell.limits.toml`). Only the last line `SIGNOFF PASS` means signed off. Until then,
every row, cell and fault that is not met or not built yet is listed with its reason in
`signoff/pending`, and the run ends with `SIGNOFF OPEN`.

![gm_cell layout](doc/gm_cell_layout.png)

gm_cell is 168.2 x 67.8 um (11466 um2, the area figure of `signoff run signoff/gm_cell.toml`).
The bias units stand in one matched row, the input pair and the CMFB's sense pairs are common
centroid with dummies, and each mirror diode stands among its units.

## Crossings

Beyond the sign-off corners, the function and headroom benches were run on the extracted gm_cell at
the two crossings that the ranges allow at low supply. Both come from one run of
`make crossings CROSSINGS="ss:-40:1.62 ff:125:1.62 sf:-40:1.62 fs:125:1.98"`, which was stopped
during its third case to free the machine, so `doc/crossings.csv` was not written. Each case's
figures are in its folder of `build/crossings/` (`signoff sim` tables).

| case | rejection | passband edge | start-up | headroom (worst device) |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 36.4 dB | -2.38 dB | 1.65 us | +12.0 mV (CMFB tail of G3, code 15) |
| ff, 125 C, 1.62 V | 36.4 dB | -2.26 dB | 0.37 us | -459 mV (output cascode of G3, code 15) |

Not run yet: the sf and fs corners and the supply ends of the sweep, the passives against the
transistors (ss with the low resistor and capacitor corner, ff with the high one), and the shortest
bench of each block (gm_cell, bias_dac, cmfb, the trimmed cutoff) at these crossings. The ff case
misses the headroom row, as the ff sign-off corner does (see `signoff/pending`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics; `ota_cm` and `cmfb_dda` are typed out by their scripts, `bias_dac` by its leg script |
| `spice/` | hand-written `gm_cell` and `nepta_lpf` |
| `layout/` | the Magic script that draws gm_cell with the kit's device generators, and its picture script |
| `rtl/`, `synth/`, `tb/` | the trim decoder, its synthesis to kit cells and its testbenches |
| `benches/` | ngspice decks and the Python commands that trim and measure |
| `nepta/` | product code: raw-file reader, measurements, trim search, ngspice sessions, device and netlist readers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/cases/` | the planted layout fault (a patch) and inputs that the tests write |
| `doc/` | design description, design review table and design notes |
