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

The table holds the figures of the sign-off run that CI makes (`signoff run signoff/nepta.toml`),
all from the schematic, with the worst value over the row's corners, conditions and samples.

RESULTS_TABLE

## Use

Two commands do everything on a fresh machine of this kind:

```
make filter         # builds everything, trims both ranges at typical, prints each code and cutoff
make test           # the product tests
```

Both install the pinned Python packages into `.venv` first. `.venv/bin/python -m nepta filter
--corner ss --range hi` trims at another corner of the sign-off table, for one range, and `make
signoff` runs the whole sign-off, as CI does in `.ci/run`.

The project needs these tools, which the machine's image carries: ngspice, xschem, Yosys, Icarus
Verilog, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Python
packages are pinned in `requirements.txt`, and make installs them into `.venv`.

## Sign-off

`signoff run signoff/nepta.toml` judges the filter against the specification's locked limits in
`signoff/nepta.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. Until then, every
row, cell and fault that is not met or not built yet is listed with its reason in
`signoff/pending`, and the run ends with `SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics; `ota_cm` and `cmfb_dda` are typed out by their scripts, `bias_dac` by its leg script |
| `spice/` | hand-written `gm_cell` and `nepta_lpf` |
| `rtl/`, `synth/`, `tb/` | the trim decoder, its synthesis to kit cells and its testbenches |
| `benches/` | ngspice decks and the Python commands that trim and measure |
| `nepta/` | product code: raw-file reader, measurements, trim search, ngspice sessions |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design description, design review table and design notes |
