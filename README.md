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
biquad, with bias_dac and the decoder from their schematics (signoff's table says "on the
schematic" for that reason). The figures come from the CI run of commit 32783dd on a clean clone
(`.ci/run`, which runs `signoff run signoff/nepta.toml` and `signoff run signoff/gm_cell.toml`),
read from its `build/signoff/nepta/spec/table.md` and `report.json`. An earlier CI run of 90ce999
gave the same table. The margin is the distance of
the worst figure from its limit. The cutoff rows are after the production trim at 27 C and 1.8 V,
and the temperature rows hold that code. Stretch rows gate nothing, and every row that is missed
or not built yet stands in `signoff/pending` with its reason.

| row | limit | worst | unit | where | margin | status |
|---|---|---|---|---|---|---|
| cutoff_lo | -5 to 5 | -2.95 | % | tt, 27 C, 1.62 V, sample 7 | 2.05 | met |
| cutoff_hi | -5 to 5 | -2.13 | % | tt, 27 C, 1.62 V, sample 1 | 2.87 | met |
| cutoff_lo_corners | -5 to 5 | -3.14 | % | ss, 27 C, 1.62 V | 1.86 | met |
| cutoff_hi_corners | -5 to 5 | -2.79 | % | ss, 27 C, 1.62 V | 2.21 | met |
| cutoff_temp_lo | -30 to 30 | -19.93 | % | ss, 125 C | 10.07 | met |
| cutoff_temp_hi | -30 to 30 | -16.92 | % | ss, 125 C | 13.08 | met |
| dc_gain_lo | -0.5 to 0.5 | -0.201 | dB | tt, -40 C, sample 1 | 0.299 | met |
| dc_gain_hi | -0.5 to 0.5 | -0.213 | dB | tt, -40 C, sample 1 | 0.287 | met |
| dc_gain_lo_corners | -0.5 to 0.5 | -0.409 | dB | ss, 125 C | 0.091 | met |
| dc_gain_hi_corners | -0.5 to 0.5 | -0.319 | dB | ss, 125 C | 0.181 | met |
| thd | at most -40 | -48.88 | dBc | tt, sample 5 | 8.88 | met |
| thd_corners | at most -40 | -50.80 | dBc | ss | 10.80 | met |
| thd_ff_cold | at most -40 | -45.52 | dBc | ff, -40 C | 5.52 | met |
| thd_200 | at most -40 | -37.96 | dBc | ss | -2.04 | missed (stretch) |
| noise | at most 250 | 237.2 | uVrms | ff, 125 C | 12.8 | met |
| cmfb_pm | at least 50 | 51.80 | deg | ss, -40 C | 1.80 | met |
| power | at most 3 | 2.690 | mW | tt | 0.310 | met |
| cutoff_top | at least 30 | 29.39 | MHz | tt | -0.61 | missed (stretch) |
| function_tt, function | at least 30 | 36.20 | dB | tt | 6.20 | met |
| function_passband | at least -3.5 | -2.40 | dB | ss | 1.10 | met |
| startup | at most 10 | 1.65 | us | ss | 8.35 | met |
| startup_slow_ramp | at most 10 | 0 | us | ss | 10 | met |
| startup_late_iref | at most 10 | 2.80 | us | ss | 7.20 | met |
| headroom | at least 0 | -462.6 | mV | ff | -462.6 | missed, out of reach (pending) |
| mirror_ratio | 3.9 to 4.1 | 3.972 | | ff | 0.072 | met |
| dac_step | at most 10 | 9.695 | % | ss | 0.305 | met |
| dac_step_samples | at most 10 | 9.858 | % | tt, sample 2 | 0.142 | met |
| dac_ratio_lo | 0.475 to 0.525 | 0.4905 | | tt, sample 2 | 0.0155 | met |
| dac_ratio_hi | 1.9 to 2.1 | 1.976 | | tt, sample 2 | 0.076 | met |
| dac_match | at most 3 | 1.53 | % | tt, sample 6 | 1.47 | met |
| logic_bench, logic_reset | at most 0 | 0 | | tt | 0 | met |
| cmfb_pm_cell | at least 50 | 59.93 | deg | ff, -40 C (`signoff/gm_cell.toml`, SIGNOFF PASS) | 9.93 | met |
| model_lo, model_hi, flow rows | | - | | | | not built yet, pending |

Untrimmed, the cutoff moves with process and temperature as the temperature rows show, and the
trim brings it within -3.1% to +2.9% at 27 C. The noise worst is 237 uVrms on the extracted cells
against 231 on the schematic. gm_cell is 11466 um2 (`gm_cell.area_um2` of the same run). The
thinnest margins are the DAC's step over mismatch (0.14%, which the geometric law's own 9.68% step
leaves) and the CMFB loop at X in the high range at code 15 (1.8 degrees, ss, -40 C).

That CI run took 25.5 minutes of wall time and 164 CPU-minutes on 8 cores, with nothing else
running. The run of 90ce999 took 36 minutes while the crossing sweep ran three simulations
alongside for its first 30 minutes. Timed one run at a time at tt (`signoff sim ... -j 1`) and
multiplied by the run counts, the sign-off spends about 27
run-minutes in cutoff (42 runs), 23 in function (3), 19 in dcgain (36), 15 in bias_dac (13), 14 in
thd (9), 12 in startup (2), 11 in cmfb (9) and under 4 in each of the rest. Each run trims and
measures in one ngspice session, and operating points skip ngspice's failing direct Newton step
(see the design notes).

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

Two records are too long for CI and run as make targets, with their results committed:

| target | what it runs | record |
|---|---|---|
| `make sampler` | the whole filter with its ADC sampler clocked at 100 MS/s, both ranges, tt | `doc/sampler_run.csv` |
| `make crossings` | the function and headroom benches at every process corner, temperature end and supply end, and each block's shortest bench at four crossings | `doc/crossings.csv`, `doc/crossings.rst` |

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

Beyond the sign-off corners, `make crossings` runs the function and headroom benches at every
process corner of the kit, both temperature ends and both supply ends, and each block's shortest
bench at slow and cold, fast and hot at low supply, and with the passives against the
transistors. All 60 cases ran once at commit 6624cb5, on the extracted gm_cell; every figure is in
`doc/crossings.csv`, and `doc/crossings.rst` has one row a case with the command that made it.
Everything held except the rows below, which `signoff/pending` lists with their causes.

| case | row | figure | limit |
|---|---|---|---|
| every process at 125 C, both supplies | headroom | -311 to -463 mV (G3's output cascodes, diode cascodes), or -1000 mV where the output common mode at code 15 sits 100 to 123 mV above vcm and the bench takes the point as latched | at least 0 |
| fs, -40 C, 1.62 and 1.98 V | headroom | -38 and -48 mV | at least 0 |
| ss with low res and cap, ff with high, 27 C, 1.8 V | headroom | -35 and -188 mV | at least 0 |
| tt, ss and fs at 125 C, both supplies | startup | not measured: the low range's output common mode sits 21 to 34 mV above vcm | within 20 mV |
| ss, 125 C, 1.62 V | function_passband | -4.56 dB (low range, fixed code 9) | at least -3.5 dB |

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
| `doc/` | design description, design review table, design notes, crossings, and `records/` of design attempts with the scripts that made them |
