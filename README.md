# bedcol

bedcol sizes, draws and signs off a column-parallel CDS and gain stage for image sensors on SKY130 and SG13G2. The amplifier is a biased CMOS inverter in the charge-transfer loop of a switched-capacitor stage. The sampling capacitor Cs sits on the column line, the feedback capacitor Cf sets a gain of Cs/Cf = 2, and split offset capacitors store the two gate bias levels during auto-zero. The inverter's input devices are cascoded, so the output swing does not couple onto the gates.

One device list, built from a configuration file, gives both the slice netlist and its layout. The tool then tiles slices into arrays and hands the result to the machine's sign-off command.

## 1 Status

Table 1 lists what is built. Every item not built or not met stands in `signoff/pending`, which CI prints.

| Part | SKY130 | SG13G2 |
|------|--------|--------|
| Column slice netlist and layout | first-cut sizes | not built |
| Step bench (gain error, settling, supply current) | built | not built |
| Noise, offset and PSRR benches | not built | not built |
| gm/ID tables and sizing | not built | not built |
| Bias edge and arrays of 8, 16 and 32 columns | not built | not built |
| LEF, symbol, Verilog-A model, datasheet | not built | not built |

## 2 Set-up

Two commands do all of the set-up. The first installs the Python dependencies (numpy, scipy, gdstk, klayout, pytest) into `.venv` and builds the default configuration, `configs/sky130.toml`. The second builds everything, runs the tests and runs sign-off on both kits.

    make
    make check

CI runs `.ci/run`, which installs the system packages it needs and calls `make check`.

## 3 Tools

The flow needs the tools below on PATH. They are installed on the project's machines and are not fetched by the build.

| Tool | Use |
|------|-----|
| ngspice 45 | every bench and sweep, one thread per run |
| Magic 8.3 | DRC and parasitic extraction, run by signoff |
| netgen | LVS, run by signoff |
| KLayout | DRC on both kits and the layout database (klayout.db) |
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |

`signoff run signoff/colamp_sky130.toml` judges the SKY130 build and `signoff run signoff/colamp_sg13g2.toml` the SG13G2 one. The last line of each run is the verdict, and only a final line of SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Commands

The `bedcol` command reads a configuration from `configs/` and writes into `build/NAME/`.

| Command | Writes |
|---------|--------|
| `bedcol netlist CONFIG` | `col_slice.spice`, the slice netlist |
| `bedcol layout CONFIG` | `col_slice.gds`, the slice layout drawn at the configuration's pitch |
| `bedcol build CONFIG` | both of the above |

An unknown kit, a configuration that cannot be read and a pitch below the narrowest slice are refused with a one-line error, and nothing is written.

## 5 Step Bench

`benches/step.sp` drives the slice from a transistor-level 3T pixel (`benches/pixel3t.spice`) on a 500 fF column line, with 500 fF on out and the phases of the architecture's Table 3 buffered from vdd. A reference mirror in the bench stands in for the bias edge until the arrays are built. The post script `benches/step_post.py` forms the figures with `bedcol/measure.py`.

Table 2 lists the bench conditions that are not fixed by the specification.

| Condition | Value | Reason |
|-----------|-------|--------|
| pixel supply, reset and select gates | 1.8 V | the highest level of nfet_01v8 |
| reset drain (vrst) | 1.0 V | a nearly hard reset, so the reset level hardly depends on the previous frame; its current counts in idd_ua |
| vref | 0.60 V | keeps the output inside the cascodes' range at 1.08 V |
| ibias | 0.10 uA | reference current; every bench mirror branch is one eighth or less of the slice device it sets |
| photocurrent | trimmed per run | a secant search sets the CDS step to 150 mV within 0.2 % before the measured run |

At ss_hot the reset level after a full-scale period lay 16 mV below the one after a dark period with the 1.0 V reset drain (signoff run of the extracted slice, `make signoff`). With the drain at 1.8 V (a soft reset) it lay 305 mV below (`signoff sim ... step --schematic --corner ss_hot` with vrst set to 1.8 V in a copy of the bench). In the same extracted run the output ended phi2 at 0.609 V in the dark period and 0.308 V in the full-scale one.

The bench prints col_dark_v and dvcol_mv at every corner and forms no figure when the column step is more than 2 % from 150 mV. settle_ns is the greater of the dark and the full-scale settling time, each read in a repeat of its period with phi2 held for 5 us.
