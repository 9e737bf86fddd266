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

Every figure below is from the extracted layout: gm_cell as Magic extracts it, four times in the
biquad, with bias_dac and the decoder from their schematics. The figures come from the CI run of
commit 247c991 on a clean clone (`.ci/run`, which runs `signoff run signoff/nepta.toml`). That run
had not ended when this table was written: the figures were read from its run folders
(`build/signoff/nepta/spec/BENCH/RUN/`) for the benches that had finished, as the least and greatest
value over each row's runs, and the margin is the distance of the worst from its limit. The
headroom, start-up and gm_cell rows come from the `signoff sim` runs named beside them. The cutoff
rows are after the production trim at 27 C and 1.8 V, and the temperature rows hold that code.
Stretch rows gate nothing, and every row that is missed or not measured yet stands in
`signoff/pending` with its reason.

| row | limit | worst | unit | where | margin | status |
|---|---|---|---|---|---|---|
| cutoff_lo, cutoff_lo_corners | -5 to 5 | -3.18 | % | tt, 27 C, 1.62 V, sample 4 | 1.82 | met (36 runs from -3.18 to +1.43) |
| cutoff_hi, cutoff_hi_corners | -5 to 5 | -2.35 | % | ss, 27 C, 1.62 V | 2.65 | met (36 runs from -2.35 to +2.23) |
| cutoff_temp_lo | -30 to 30 | -19.6 | % | ss, 125 C | 10.4 | met |
| cutoff_temp_hi | -30 to 30 | -16.5 | % | ss, 125 C | 13.5 | met |
| dc_gain_lo, dc_gain_lo_corners | -0.5 to 0.5 | -0.409 | dB | ss, 125 C | 0.091 | met |
| dc_gain_hi, dc_gain_hi_corners | -0.5 to 0.5 | -0.319 | dB | ss, 125 C | 0.181 | met |
| thd, thd_corners | at most -40 | -48.9 | dBc | tt, sample 5 | 8.9 | met |
| thd_200 | at most -40 | -38.0 | dBc | ss | -2.0 | missed (stretch) |
| noise | at most 250 | 237.3 | uVrms | ff, 125 C | 12.7 | met |
| cmfb_pm | at least 50 | 52.2 | deg | ss, -40 C | 2.2 | met |
| power | at most 3 | 2.69 | mW | tt | 0.31 | met |
| cutoff_top | at least 30 | 29.4 | MHz | tt | -0.6 | missed (stretch) |
| function_tt, function | at least 30 | 36.2 | dB | tt | 6.2 | met |
| function_passband | at least -3.5 | -2.38 | dB | ss | 1.12 | met |
| startup | at most 10 | 1.65 | us | ss | 8.35 | met |
| startup_slow_ramp, startup_late_iref | at most 10 | 2.79 | us | ss (`signoff sim signoff/nepta.toml headroom startup --corner ss,ff`) | 7.21 | met |
| headroom | at least 0 | -463 | mV | ff (same run) | -463 | missed, pending |
| mirror_ratio | 3.9 to 4.1 | 4.000 | | tt (`signoff sim signoff/nepta.toml gm_cell --corner tt`) | 0.1 | met |
| dac_step | at most 10 | 9.69 | % | tt (`signoff sim signoff/nepta.toml bias_dac --corner tt`) | 0.31 | met |
| cmfb_pm_cell | at least 50 | 60.5 | deg | ff, -40 C (`signoff run signoff/gm_cell.toml` in the same CI run, SIGNOFF PASS) | 10.5 | met |
| model_lo, model_hi, flow rows | | - | | | | not built yet, pending |

Untrimmed, at code 8, the same cutoff runs at 27 C spread from -10.7% to +16.7% in the low range
and from -5.9% to +34.8% in the high range, which the trim brings within -3.2% to +2.2%.
The noise worst is 237 uVrms on the extracted cells against 231 on the schematic.

The CI run spent about 160 run-minutes in cutoff (42 runs), 110 in thd (8 runs), 90 in dcgain (36
runs), 30 to 40 each in cmfb and bias_dac, and under 10 in the rest, up to the point where this
table was read. On 8 cores the whole of CI takes well over the 30 minutes aimed at, and the sweeps
of cutoff, dcgain and thd are the ones to trim.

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
