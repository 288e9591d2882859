# bedcol

bedcol sizes, draws and signs off a column-parallel CDS and gain stage for image sensors on SKY130 and SG13G2. The amplifier is a biased CMOS inverter in the charge-transfer loop of a switched-capacitor stage. The sampling capacitor Cs sits on the column line, the feedback capacitor Cf sets a gain of Cs/Cf = 2, and split offset capacitors store the two gate bias levels during auto-zero. The inverter's input devices are cascoded, so the output swing does not couple onto the gates.

One device list, built from a configuration file, gives both the slice netlist and its layout. The tool then tiles slices into arrays and hands the result to the machine's sign-off command.

## 1 Status

Table 1 lists what is built. Every item not built or not met stands in `signoff/pending`, which CI prints.

| Part | SKY130 | SG13G2 |
|------|--------|--------|
| Column slice netlist and layout | sized by `bedcol size` (Section 7) | not built |
| Step bench (gain error, settling, supply current, dark drift, sink headroom) | built | not built |
| Crossing study of the step bench (`make crossings`, outside CI) | run on the sized slice, every case met | not built |
| Noise, offset, PSRR, bright-pixel and start-up benches, z-domain check, faults | built (Section 8); the gain error, PSRR and bright-pixel stretch rows, the start-up row and the inverter_l_halved fault are missed, and the slice_off_pitch fault waits for the arrays (`signoff/pending`) | not built |
| gm/ID tables, table check and sizing | built; the sized slice meets every step row | tables and table check built; the sizing finds no design that meets every row (`signoff/pending`) |
| Bias edge and arrays of 8, 16 and 32 columns | not built | not built |
| LEF, symbol, Verilog-A model, datasheet | not built | not built |

## 2 Set-up

Two commands do all of the set-up. The first installs the Python dependencies (numpy, scipy, gdstk, klayout, matplotlib, pytest) into `.venv`, sizes both kits' configurations and builds the default configuration, `configs/sky130.toml`. The second builds everything, runs the tests, checks the gm/ID tables against fresh ngspice runs, draws the gm/ID charts, runs sign-off on both kits and holds every predicted row against the SKY130 sign-off report (`bedcol compare`).

    make
    make check

CI runs `.ci/run`, which installs the system packages it needs and calls `make check`. The crossing study of Section 6 runs outside CI with `make crossings`.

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
| `bedcol tables KIT [-j N]` | the gm/ID, off-state and mismatch tables under `tables/KIT/` (committed), and the gm/ID charts under `build/charts/KIT/` |
| `bedcol tables KIT --check [-j N]` | nothing; holds one entry per device and corner against a fresh ngspice run |
| `bedcol tables KIT --charts-only` | the charts alone, from the committed tables |
| `bedcol size CONFIG` | `build/NAME/design.json`, the sized slice with a prediction for every row, and a table of its choices on the terminal |
| `bedcol size CONFIG --design RECORD` | nothing; prints the predictions of a design record's slice at the locked corners from the present tables and equations |
| `bedcol compare CONFIG` | nothing; prints predicted, measured and their ratio for every row and case of the last sign-off report, and fails outside 0.7 to 1.4 |

An unknown kit, a configuration that cannot be read and a pitch below the narrowest slice are refused with a one-line error, and nothing is written.

## 5 Step Bench

`benches/step.sp` drives the slice from a transistor-level 3T pixel (`benches/pixel3t.spice`) on a 500 fF column line, with 500 fF on out and the phases of the architecture's Table 3 buffered from vdd. A reference mirror in the bench stands in for the bias edge until the arrays are built. The post script `benches/step_post.py` forms the figures with `bedcol/measure.py`.

### 5.1 Pixel

The pixel's reset device is a PMOS (pfet_01v8) from vrst, which sits 0.3 V below the pixel supply that turns its gate off. The photodiode is therefore reset hard to vrst at every corner, and no reset lag carries over from a full-scale period. Its follower and select devices are nfet_01v8, with the select gate at the pixel supply. The photodiode node of the bench pixel is a linear capacitor of 8.31 fF, the kit junction's capacitance at the 1.50 V dark level at tt, 27 C, as the bench prints it in junction_ff (`signoff run signoff/colamp_sky130.toml` at commit a2740d5). A MIM storage capacitor of 7 x 7 um sits on the same node.

The pixel supply 10 % low is the hardest case for the sink. There the lowest column level leaves the sink 302.0 mV above its saturation voltage at ss, -40 C (`signoff run signoff/colamp_sky130.toml` at commit a2740d5, row sink_headroom_pixel_low). The NMOS reset of the first pixel, and why it was replaced, is kept in `doc/history.md`, Section 2.

A second pixel on the kit's photodiode junction drives a column line of its own with the same timing and photocurrent. Its sink has its own reference branch, fed from the pixel supply, so that it neither loads vbn nor counts in the supply current. The bench prints its dark level, column levels, CDS step and dark drift beside those of the linear-capacitor pixel. In the crossing study the two dark columns agree within 3 mV at every case, and the kit pixel's column drifted 0.088 mV/us at ss_hot and 0.115 mV/us at ff, 85 C (`make crossings` at commit 178f5a8), against 0.03 mV/us that the dark drift row allows, which is why the slice bench uses the linear capacitor.

### 5.2 Conditions

Table 2 lists the bench conditions that are not fixed by the specification.

| Condition | Value | Reason |
|-----------|-------|--------|
| pixel supply, select gate, reset gate off level | 1.8 V | the highest level of nfet_01v8 and pfet_01v8 |
| reset drain (vrst) | pixel supply less 0.3 V | a hard reset through the PMOS, with its gate 0.3 V past its source when off; the crossings set the pixel supply with `--at vpix=` and vrst follows |
| vref | 0.60 V | the output runs from the auto-zero level (0.43 to 0.56 V over the cases of `make crossings`) to vref and down to vref less 300 mV, so the dark and the full-scale transfer travel about equally far |
| ibias | 0.10 uA | reference current; the inverter PMOS and the column sink are whole numbers of the bench's reference units, as the sizing chooses them (14 and 8 in the present `build/sky130/design.json`, the inverter held at 14 by `configs/sky130.toml`, Section 7.3) |
| bench reference devices | four units in series, four times in parallel | a unit's W/L at sixteen times its area, for matching (Sections 6.4 and 7.4) |
| cascode bias branches | four pfet_01v8_lvt of 0.42/12 um in series set vcp and four nfet_01v8 of 0.42/8 um in series set vcn, each diode-connected and fed a quarter of ibias by four reference units in series | the cascode levels with which the settling and gain error rows are met, which the arrays' bias edge must reproduce |
| bias line decoupling | one 1 pF MIM capacitor (20 x 25 um) on each of vbp, vbn, vcp and vcn | stands for the bias edge's decoupling |
| photocurrent | trimmed per run | a secant search on cheap runs (reltol 1e-4, 10 ns step) sets the CDS step to 150 mV within 0.2 % before the measured run |

### 5.3 Figures

Table 3 lists the figures that the post script prints. A column step, in the measured periods or in their long-phi2 repeats, more than 2 % from 150 mV voids every figure below gain_error_end_pct, and an output that never leaves the 3 mV band has no settling time.

| Figure | Definition |
|--------|------------|
| col_dark_v, col_full_v, dvcol_mv, dvcol_settled_mv | column levels at the end of phi1, and the CDS step of the measured periods and of their long repeats |
| x_phi1_v, gn_phi1_v, gp_phi1_v, out_phi1_v | node levels at the end of phi1e in the full-scale period |
| gain_error_end_pct, gain_error_settled_pct, gain_error_pct | the gain error at the end of phi2, at the end of the long repeats, and the greater of the two |
| settle_dark_ns, settle_full_ns, settle_ns | settling to 3 mV in the long repeat of each period, and the greater |
| idd_dark_ua, idd_full_ua, idd_ua | mean of the vdd current plus the sink's drain current (the current of the 0 V source Vcolumn between the pixel and the column line) plus the magnitude of vref's net charge, per period, and the greater; the pixel supplies are not read |
| dark_drift_mv_per_us | magnitude of the column's slope from 500 ns after the start of the dark repeat's long phi2 to its end |
| sink_headroom_mv | the column's lowest level in the full-scale period less the saturation voltage of Xrefn_3, the lowest unit of a reference string, which sees the sink's gate and source voltages |
| pd_dark_v, pd_dark_kit_v, col_dark_kit_v, col_full_kit_v, dvcol_kit_mv, dark_drift_kit_mv_per_us, junction_ff | the two pixels side by side, and the kit junction's capacitance at the kit pixel's dark level from a 1 kHz small-signal run |

## 6 Corner Crossings

`make crossings` runs the step bench on the extracted slice at every crossing of the architecture's Section 6.4 through `signoff sim`, with one output folder per case, and writes `doc/crossings.md` with every figure, its verdict against the rows and the command that made it. The crossings use the corners of `signoff/colamp_sky130_crossings.toml`, which puts the passives opposite the transistors and adds sf and fs.

On the present slice every case of the study met every row, the worst settling 447.8 ns and the greatest supply current 2.854 uA, both at ff, 85 C, 1.32 V (`make crossings` at commit 178f5a8, `doc/crossings.md`). The first-cut slice failed six cases when cold at 1.08 V and one when fast and hot, and the mend that the study led to is kept in `doc/history.md`, Section 2.

### 6.1 Crossings kept as rows

Each crossing that failed is kept as rows of the project's own in `signoff/colamp_sky130.toml`, at the locked corner of its process with `at` setting its temperature and supplies, so that CI holds it. Table 4 lists them. The passives stay those of the locked corner, so the case at ss, -20 C with passives low is held by the study alone.

| Rows | Corner | at |
|------|--------|----|
| gain_error_ss_cold, settling_ss_cold, supply_current_ss_cold | ss_hot | temp -40, -20 and 0 C |
| gain_error_tt_cold, settling_tt_cold, supply_current_tt_cold | tt | temp -40 C, vdd 1.08 V |
| gain_error_ff_hot, settling_ff_hot, supply_current_ff_hot | ff_cold | temp 85 C, vdd 1.08 and 1.32 V |
| gain_error_pixel_low, settling_pixel_low, supply_current_pixel_low, sink_headroom_pixel_low | ss_hot | temp 85 and -40 C, pixel supply 1.62 V |

### 6.2 Mismatch

The rows settling_mismatch and supply_current_mismatch hold settle_ns and idd_ua in every one of 20 of signoff's fixed-seed mismatch samples at tt. They reached at most 392.6 ns and 2.834 uA (`signoff run signoff/colamp_sky130.toml` at commit a2740d5). The samples of earlier slices, with seeds that CI does not use, are kept in `doc/history.md`, Section 3.

## 7 Sizing

`bedcol size CONFIG` sizes the slice from gm/ID tables that the tool makes itself and the design equations of the architecture's Table 9, and `bedcol compare CONFIG` holds every prediction against the sign-off report. Both kits are sized in every build; only the SKY130 slice is drawn and signed off so far.

### 7.1 Tables

`bedcol tables KIT` runs one batch ngspice 45 deck per device and per process and temperature of the locked corners and kept rows, one thread each, spread over `-j` workers, with a progress line. Each deck sweeps VGS at every L, VDS and VSB of the kit's grid (`[tables]` in `bedcol/kits/KIT.toml`), prints the BSIM4 or PSP operating point of each device, and runs .noise from 1 Hz to 10 MHz at every point for the thermal-noise factor and the flicker coefficient. A second sweep drives the gate past the source toward off by up to 0.5 V at |VDS| of 15 mV to 0.6 V, for the leakage of an open switch. The tables are committed under `tables/KIT/`: `DEVICE_PROCESS_TEMP.tsv` (current, gm/ID, gds, gmb, cgg, cgd, vth, eps, the frequency eps was read at, and kf per um of width), `DEVICE_PROCESS_TEMP_off.tsv` (off-state current per um) and `mismatch_tt_27C.tsv` (Avt of the switch and inverter devices from 200 seeded mismatch copies). Each file's header names the generator, its command, the kit, the model file and its section.

SKY130 has nfet_01v8_lvt and pfet_01v8_lvt at L from 0.35 to 4 um and the pixel's nfet_01v8 follower; SG13G2 has sg13_lv_nmos and sg13_lv_pmos at L from 0.13 to 4 um and sg13_hv_nmos for the column sink and the 3.3 V pixel. The charts under `build/charts/KIT/` plot gm/ID against current density and intrinsic gain against gm/ID for each L.

The thermal-noise factor eps is the drain's noise density, less the device's own flicker part (the model's 1overf or flicker term), over 4kT*gm. It is read at the highest of 0.1, 0.32, 1, 3.2 and 10 MHz that lies at or below a tenth of the point's fT (gm over 2 pi cgg), which keeps it inside the band that the noise bench integrates and below the frequencies where a long device's drain noise rises. A point whose fT/10 lies below 0.1 MHz, deep in weak inversion, has no eps, and the look-up refuses it. A table whose eps was read outside the band or above fT/10 is refused when it is read. The tables before this rule read eps at 1 GHz, where a 1/2 um SG13G2 PMOS gives 10.2 against 1.37 at 10 MHz (Design Review of the Column Amplifier Plan, Section 5, finding V3).

`bedcol tables KIT --check` holds one grid point per device and condition against a fresh ngspice operating point (current within 1 %, gm within 2 %, off-state current within 2 %) and a fresh .noise run at the frequency that the table names for the point, less its flicker part (eps within 5 %). The check fails when that frequency lies above a tenth of the fresh run's fT. In `make tables-check` at commit a2740d5, 96 of 96 SKY130 entries and 36 of 36 SG13G2 entries were within their limits. Every eps entry of the check was read at 10 MHz but that of the SKY130 pfet_01v8_lvt at ss, -40 C, read at 3.2 MHz.

### 7.2 Equations and search

The sizing evaluates every row of the specification at every case where signoff holds it, the kept crossing rows among them, from the tables at each case's process and temperature: the charge network of the slice in phi2 with its gate-to-output couplings (the static gain error), the loop's beta*Gm into its load and the column pole (dark and full-scale settling), the end-of-phi2 share of the step, the auto-zero gap between the openings of the auto-zero and x switches, the mirrors' ratios, the switching charge of the gates and phase buffers, the sampled switch noise, the offset from Avt, and the leakage of the open auto-zero and bias switches onto the floating gates over the 5 us hold that gives the settled value. Wiring allowances from the extracted slice stand in the charge network (`[sizing.wiring]`).

The search takes the inverter NMOS, then the capacitor units (Cs twice Cf), then each switch, narrowest gate area first, against its own criterion at 80 % of it (x residual, auto-zero tracking and ringing, each gate's hold drift at a tenth of the 3 mV band, settling of the switched nodes), then the inverter and column-sink currents in reference units, smallest total first. A row passes when its prediction keeps the margin of `[margins]` in the configuration inside the limit (10 % for settling and supply current, 20 % for gain error); the mismatch rows add the expected largest of their samples from the mirrors' spread. Both topologies are sized, and the one that meets every row at the least current is kept, or with neither the one that misses fewest.

### 7.3 Choices

Table 5 gives the sized SKY130 slice (`bedcol size configs/sky130.toml` at commit a2740d5). The plain inverter misses 29 row cases, with a gain error up to 7.24 %, because its output couples onto the gates, so the cascode is kept. `configs/sky130.toml` holds the inverter at 14 units (`inverter_units` of `[slice]`), one more than the sizing's own choice, whose slice missed the settling row over signoff's mismatch samples at ff, 85 C, 1.32 V (`doc/history.md`, Section 4). The sizing sizes everything else around it. The 14-unit slice misses the supply current margins of the sizing (`signoff/pending`, bedcol:sizing:sky130). vref stays at 0.60 V, because at 0.55 V the PMOS rst switch to vref fails its settling criterion at ss, -40 C (finding M2). The step, offset and start-up benches run at reltol 1e-5 with a 5 ns step at most, and the PSRR and bright-pixel benches at 1e-6 with 2 ns, because at the default the floating gates keep the Newton error of the switch edges as charge (`doc/history.md`, Section 4); `doc/ci-budget.md`, Section 3, gives the recorded cases that set each.

The column sink may not go below 8 units, because the bias edge's reference branches must draw at most an eighth of what they bias (architecture, Section 3.5).

| Role | Device | W/L (um) | Fingers |
|------|--------|----------|---------|
| inverter NMOS | nfet_01v8_lvt | 6/0.7 | 1 |
| inverter PMOS | pfet_01v8_lvt | 0.84/2 | 14 |
| cascodes | nfet and pfet_01v8_lvt | 8/2 | 1 each |
| auto-zero switch | transmission gate, lvt | 2/0.35 | 3 per type |
| bias switch | transmission gate, lvt | 1/0.5 | 3 per type |
| x switch | pfet_01v8_lvt | 2/0.35 | 1 |
| reset switch | pfet_01v8_lvt | 0.84/0.35 | 3 |
| phi2 switch | transmission gate, lvt | 0.84/0.35 | 3 per type |
| column sink | nfet_01v8_lvt | 0.42/4 | 8 |
| capacitors | cap_mim_m3_1 units of 8 x 3 um | Cf 2, Cs 4, Ccn 3, Ccp 3 | |

SG13G2 meets no design with the margins either (`bedcol size configs/sg13g2.toml` at commit a2740d5). The kept cascode design has Cf of 3 units, Cs of 6 and Cc of 7 on each gate, a 2/0.5 um inverter NMOS, 11 inverter PMOS units of 0.5/2 um, 4/1 um cascodes and a column sink of 8 sg13_hv_nmos units. It predicts a gain error of at most 3.69 % and settling of 445.2 ns at ss_hot, and an area of 2434 um2, over the 2000 um2 of the area row. The wiring allowances are the SKY130 slice's until the SG13G2 slice is drawn (`signoff/pending`, bedcol:sizing:sg13g2).

### 7.4 Noise factor and passive corners

Two inputs of the sizing changed under the review of the sized slice (Design Review of the Column Amplifier Plan, Section 5, findings V3 and V4). eps is now read inside the noise band (Section 7.1), and each kit table keys its capacitor values by the kit's own names of the passive corners, high and low on SKY130 and wcs and bcs on SG13G2 (`ca_ff_um2` and `grow_um` of `[devices.mim]`). A corner whose cap names a corner the kit does not know is refused. Before, every SG13G2 corner used the typical unit, 49.94 fF, where the wcs unit is 54.93 fF and the bcs unit 44.95 fF.

Table 6 gives the predictions of both kits before and after. The SKY130 design and its figures are the same, because its devices have their fT far above the band and eps read at 1 GHz was already close to its value in the band. On SG13G2 the inverter PMOS's eps at tt fell from 9.77 to 1.36, which cuts the noise prediction of the same design by 35 to 40 % (the last line), and the sizing then chose another design.

| Run | Design | Noise at tt, ss_hot, ff_cold (uV) | Settling at ss_hot | Gain error at ss_hot | Area |
|-----|--------|-----------------------------------|--------------------|----------------------|------|
| `bedcol size configs/sky130.toml` at commit 7e0a731 | the sized SKY130 slice | 383.6, 399.3, 354.9 | 418.1 ns | 1.38 % | 1535 um2 |
| the same at commit a2740d5 | the same | 383.5, 399.3, 354.8 | 418.1 ns | 1.38 % | 1535 um2 |
| `bedcol size configs/sg13g2.toml` at commit 7e0a731 | Cf 4, Cc 3, inverter NMOS 1/0.5 um, 10 PMOS units | 435.5, 499.8, 375.3 | 568.8 ns | 3.98 % | 1993 um2 |
| the same at commit 18d50ff, eps in the band | Cf 3, Cc 6, inverter NMOS 2/1 um, 11 PMOS units | 329.3, 360.8, 289.6 | 494.2 ns | 3.89 % | 2253 um2 |
| the same at commit a2740d5, with wcs and bcs as well | Cf 3, Cc 7, inverter NMOS 2/0.5 um, 11 PMOS units | 339.5, 359.7, 310.9 | 445.2 ns | 3.69 % | 2434 um2 |
| `bedcol size configs/sg13g2.toml --design tests/cases/sg13g2_design_7e0a731.json` at commit a2740d5 | the design of commit 7e0a731 | 283.3, 300.1, 258.6 | 580.7 ns | 4.15 % | 1993 um2 |

The last line holds the design of commit 7e0a731 under both changes. Its noise at ss_hot, 300.1 uV, is the design review's 301.4 uV for eps read at 10 MHz, and its settling and gain error at ss_hot, 580.7 ns and 4.15 %, are those that the review gave for the wcs unit.

### 7.5 Predicted against measured

`bedcol compare` runs in CI after sign-off and fails when a ratio of predicted to measured lies outside 0.7 to 1.4, unless the row stands in `signoff/pending` as a listed miss. On the present slice (`signoff run signoff/colamp_sky130.toml`, then `bedcol compare configs/sky130.toml`, at commit a2740d5) all 61 predicted row cases that were measured lay inside. The worst was 0.77 (settling_dark at ff_cold), where the dark output ends about 25 mV above vref and the prediction's travel stops at vref. Table 7 gives the worst case of each row, and the largest sample of each mismatch row.

| Row | Where | Predicted | Measured | Ratio |
|-----|-------|-----------|----------|-------|
| gain_error | ss_hot | 1.384 % | 1.224 % | 1.13 |
| settling | ss_hot | 418.1 ns | 385.8 ns | 1.08 |
| supply_current | ss_hot | 2.675 uA | 2.746 uA | 0.97 |
| settling_ff_hot | ff_cold, 85 C, 1.32 V | 430.9 ns | 447.8 ns | 0.96 |
| supply_current_ff_hot | ff_cold, 85 C, 1.32 V | 2.791 uA | 2.838 uA | 0.98 |
| settling_mismatch_ff_hot | ff_cold, 85 C, 1.32 V, 20 samples | 430.9 ns (mean) | 446.5 ns (mean), 499.2 ns (greatest) | 0.97 |
| supply_current_mismatch_ff_hot | ff_cold, 85 C, 1.32 V, 20 samples | 2.791 uA (mean) | 2.848 uA (mean), 2.966 uA (greatest) | 0.98 |
| gain_error_mismatch_ff_hot | ff_cold, 85 C, 1.32 V, 20 samples | 1.842 % (mean) | 1.983 % (mean), 2.504 % (greatest) | 0.93 |
| supply_current_mismatch | tt, 20 samples | 2.698 uA (mean) | 2.710 uA (mean), 2.834 uA (greatest) | 1.00 |
| noise | ss_hot | 399.3 uV | 336.9 uV | 1.19 |
| psrr | ff_cold | 24.76 dB | 29.52 dB | 0.84 |
| area | col_slice | 1535 um2 | 1394 um2 | 1.10 |

The offset row is compared as the sigma of its 40 samples, 0.607 mV predicted against 0.651 mV measured. The slowest of the 20 samples at ff, 85 C, 1.32 V settled 0.8 ns inside the 500 ns of its row, so that row has no margin to speak of, and the greatest supply current of the same samples, 2.966 uA, lies 34 nA under its 3 uA (`doc/history.md`, Section 4, gives the 13-unit slice that came before).

Since each noise source's rms is corrected for the share its step passes (`doc/noise.md`, Section 2), the noise bench read 379.2, 350.6 and 313.3 uV at tt, ss_hot and ff_cold, and the sizing's prediction 1.01, 1.14 and 1.13 of them (`signoff sim signoff/colamp_sky130.toml noise` at commit 4a1583b; Table 7's noise line is that of commit a2740d5, before the correction). The noise bench run with one term on at a time (Section 8) read the sizing's terms at tt with ratios of 1.01 for the x switch, 0.97 for the auto-zero switch, 1.17 for the bias switch, 0.80 for the reset switch, 0.95 for the inverter and 0.86 for the column source, and 0.72 for the reset switch at ss_hot (same commit).

The sizing also predicts the gain error and the supply current with L of every amplifier device halved (the inverter NMOS, the inverter PMOS units and both cascodes), each held at its kit's shortest length, as the fault inverter_l_halved plants it. Table 8 gives the prediction beside the figures that signoff's faults check measured on the SKY130 slice (`bedcol size` of both configurations and `signoff run signoff/colamp_sky130.toml`, at commit a2740d5). The gain error stays under the 5 % of its row on both kits, because the cascodes keep the loop gain, and the halved PMOS units mirror far more than their share of the bench's reference current. The inverter_l_halved fault is therefore not caught by spec:gain_error and stands in `signoff/pending` as a listed miss, with the SG13G2 one as a predicted miss, while the same patch held against spec:supply_current (the entry inverter_l_halved_current) is caught.

| Kit | Halved lengths (um) | Gain error at tt, ss_hot, ff_cold | Clean | Supply current |
|-----|---------------------|-----------------------------------|-------|----------------|
| SKY130, predicted | NMOS 0.35, PMOS units 1, cascodes 1 | 1.41, 1.70, 1.27 % | 1.14, 1.38, 1.06 % | 4.73 to 4.97 uA |
| SKY130, measured | the same | 1.176, 1.115, 1.363 % | 1.201, 1.224, 1.271 % | 4.82 to 5.00 uA |
| SG13G2, predicted | NMOS 0.25, PMOS units 1, cascodes 0.5 | 0.88, 1.28, 0.65 % | 2.77, 3.69, 1.65 % | 3.51 to 3.54 uA |

## 8 Slice Benches

Besides the step bench, signoff runs the benches of Table 9 on the extracted slice. Each has the pixel, loads, phases and bench bias edge of the step bench.

| Bench | Runs | Figure | Documented in |
|-------|------|--------|---------------|
| noise | `python -m bedcol.noise bench`, at every corner | vn_in_uv over 100 dark CDS samples, with a noise source on every noisy device | `doc/noise.md` |
| noise_x, noise_az, noise_vbp, noise_rst, noise_inverter, noise_column | `python -m bedcol.noise term TERM`, at tt | the same with one term's sources on, over the sizing's term | `doc/noise.md` |
| noise_method | `python -m bedcol.noise_method held`, at tt | the held static case against integrated .noise | `doc/noise.md` |
| noise_sampled | `python -m bedcol.noise_method sampled`, at every corner | the sampled static case of each switch against kT/C, within 6 % | `doc/noise.md` |
| offset | `benches/offset.sp`, over signoff's 40 mismatch samples at tt | signed vos_mv at the end of phi2 with a zero column step, over the nominal gain | Section 8.1 |
| psrr | `benches/psrr.sp`, at every corner | psrr_db from a supply step, which stands in for a 1 kHz ripple | `doc/psrr.md` |
| zdomain | `python -m bedcol.zdomain`, at every corner | the integrator's 16 samples against the finite-gain form | `doc/zdomain.md` |
| bright | `benches/bright.sp`, at tt | bright_out_124n_pct and bright_out_1u12_pct, the output of a pixel lit through whole periods as a share of full scale | Section 8.3 |
| startup | `benches/startup.sp`, at every corner | startup_periods, one plus the last failing period after power-on from 0 V | Section 8.4 |

### 8.1 Offset

The offset bench runs six dark periods with a zero column step and reads out against vref at the end of the last phi2. vos_mv is -(out - vref)/2, so it keeps its sign and a broken loop still gives a number. It forms no figure when the column step of the last period lies more than 3 mV from zero, or when the offset moved more than 50 uV over the last period. The bench runs at reltol 1e-5 with a 5 ns step at most, because at the default one of signoff's 40 samples jumped by 1.2 mV of offset between its last two periods, from the Newton error that the floating gates keep, and at 1e-4 nine of the 40 samples moved more than 50 uV over their last period (`doc/ci-budget.md`, Section 3.2). Over the 40 samples at tt the offsets lay from -28.94 to -26.00 mV, the mean being the dark output's lift above vref from the switches' charge, with a sigma of 0.655 mV against 3 mV and at most 20.2 uV of movement over the last period (`signoff sim signoff/colamp_sky130.toml offset` at commit 4a1583b). The sizing predicts 0.607 mV from the switches' channel charge alone, and leaves out the inverter NMOS threshold, the bench bias edge and the phase buffers, which also spread the offset (`doc/history.md`, Section 5), so its agreement is in part a cancellation.

### 8.2 Faults

Table 10 gives the fault entries, those of the specification and the project's own, each run by signoff's faults check on a patched copy.

| Fault | Patch | Row | Result |
|-------|-------|-----|--------|
| cf_doubled | the device list carries twice Cf's units | spec:gain_error | caught: 50.08 to 50.10 % at the locked corners |
| az_switch_dropped | the device list leaves out the auto-zero switch | spec:offset | caught: with the NMOS gate floating the output keeps moving, so the steady-output rule leaves all 40 samples without an offset |
| inverter_l_halved | the sizing halves L of every amplifier device | spec:gain_error | missed: 1.176, 1.115 and 1.363 % at tt, ss_hot and ff_cold, because the cascodes keep the loop gain (Table 8) |
| inverter_l_halved_current | the same patch | spec:supply_current | caught: 4.82 to 5.00 uA at the locked corners |
| noise_power_doubled | every noise source carries twice its power | spec:noise_method_held | caught: the held case read 1.457 against 0.85 to 1.15 (the faults check of `.ci/run` at commit 83f6436) |
| slice_off_pitch | one slice of the 16-column array moved toward its neighbour | drc on that array | not built yet |

Every figure of Table 10 comes from signoff's faults check in `signoff run signoff/colamp_sky130.toml` at commit a2740d5. The figures of the faults on the slice of 13 inverter units are kept in `doc/history.md`, Section 5.

### 8.3 Bright Pixel

A pixel lit through whole periods must read at least full scale. No row of the specification names this case, and the bright-pixel bench (`benches/bright.sp`) runs it at tt with the pixel, loads, bias edge and phase buffers of the step bench. The deck runs twice, once at 124 nA and once at 1.12 uA, each run 6 us long: three dark periods for the bias lines, a dark reference period and two lit periods. The light comes on at 3.99 us, in the gap after the dark reference's reset sample, and stays on. The signal sample of the first lit period therefore integrates for 478 ns, and that of the second for 973 ns from the reset before it, while every reset sample integrates for the 493 ns from the release of reset to the end of phi2. A single 10 us run with a dark period between the two photocurrents would be cheaper, but it left the dark output 3 mV off and moved the 1.12 uA share by 1.4 points (`signoff sim signoff/colamp_sky130.toml bright --corner tt` on an uncommitted version of the deck). The two runs take about 16 s on one core (`doc/ci-budget.md`).

Table 11 lists the figures that `benches/bright_post.py` prints for each photocurrent (124n or 1u12 in the name). The step and the share are not printed when the dark period's own column step lies more than 3 mV from zero, or when the signal sample lies less than the 150 mV of full scale below the dark column.

| Figure | Definition |
|--------|------------|
| col_dark_124n_v, out_dark_124n_v, dvcol_dark_124n_mv | column at the end of phi1, output at the end of phi2 and column step of the dark reference period |
| bright_out_124n_pct | output change from the dark period at the end of phi2 as a share of the 300 mV full-scale output, positive toward full scale, in the darker of the two lit periods |
| bright_dvcol_124n_mv, bright_signal_124n_mv | in that period, the column step less that of the dark period, and how far the signal sample lies below the dark column |
| bright_out_124n_last_pct | the share in the second lit period |

Table 12 gives the figures at tt (`signoff run signoff/colamp_sky130.toml` at commit a2740d5, the same as `signoff sim signoff/colamp_sky130.toml bright --corner tt`). In both runs the first lit period is the darker one.

| Photocurrent | Signal sample below dark | CDS step | Output, first lit period | Output, second lit period |
|--------------|--------------------------|----------|--------------------------|---------------------------|
| 124 nA  | 376.5 mV | -13.40 mV  | 44.05 %  | 206.39 % |
| 1.12 uA | 522.7 mV | -124.62 mV | -18.98 % | 98.99 %  |

The pixel reads grey at 124 nA and darker than black at 1.12 uA, because the reset sample follows the discharging photodiode. After the reset in phi2 the photodiode goes on discharging, and by the end of phi2 the column has fallen as far as at the signal sample or further, so the CDS step turns negative. The output lags the falling column by about 95 ns (its final level is the one that the column held at 4.90 us at 124 nA), which is why 124 nA reads 44 % and not the -9 % of its column step alone. Once the light has been on since the previous reset, the signal sample reaches the column's floor, and 124 nA then clips the output beyond full scale while 1.12 uA stays just short of it.

The stretch rows bright_pixel_124n and bright_pixel_1u12 of `signoff/colamp_sky130.toml` hold bright_out_124n_pct and bright_out_1u12_pct to at least 100 % at tt. Both are missed, and signoff prints each as a note of the spec check that gates nothing (`signoff run signoff/colamp_sky130.toml` at commit a2740d5). They stand in `signoff/pending` as bedcol:miss:bright_pixel. A reset-level clamp on the column line is a later design choice, and the design is not changed for this case.

The printed figures were held once against a hand calculation from the wave files of `signoff sim signoff/colamp_sky130.toml bright --corner tt` at commit f968221, which printed the same figures. The output of the 124 nA run reads 0.6558 V at the end of the dark reference period and 0.5237 V at the end of the first lit period, so the share is (0.6558 - 0.5237)/0.300 = 44.0 %, against 44.05 % printed, and the 1.12 uA run's 0.7128 V gives -19.0 %, against -18.98 %. The photodiode node is 8.31 fF plus the 7 x 7 um MIM capacitor, 102.2 fF at the kit's typical 2 fF/um2 with 0.15 um added to each side. In the first lit period its reset sample integrates 15 ns longer than its signal sample, so it lies 124 nA x 15 ns / 110.6 fF = 16.8 mV lower. Through the follower's gain of 0.715 in that run (376.5 mV at the column for 526.6 mV at the photodiode) this gives a step of -12.0 mV, against -13.40 mV printed.

The bench pixel's linear capacitor has no junction, so at 1.12 uA the photodiode node falls to -3.3 V by the reset sample, where the kit's junction holds it at -0.53 V. Copies of the run deck with the kit-junction pixel of Section 5.1 in place of the bench pixel were run with ngspice outside signoff. At the bench's reltol of 1e-6 the 1.12 uA run stopped at 4.17 us on a time step too small at the photodiode node. At reltol 1e-4 the kit-junction pixel read 43.97 % at 124 nA and -14.04 % at 1.12 uA, against 44.03 % and -18.77 % for the bench pixel at the same reltol, so the bench reads 1.12 uA about 5 points darker than a junction would, and both read darker than black.

### 8.4 Start-up

The start-up bench (`benches/startup.sp`) powers the slice up from nothing. vdd, the pixel supply, vrst and vref ramp from 0 V over 1 us, and the transient starts with every node and capacitor at 0 V (uic, with no operating point). The phases are buffered from the ramping vdd as in the step bench, and the bias edge is the bench one of Table 2, with 1 pF on each bias line. Dark and full-scale periods alternate for 128 periods, starting dark. Before the measured run, the photocurrent is trimmed by the step bench's secant search on powered runs of 4 us from the operating point, in the step bench's cheap form. The measured run uses reltol 1e-5 and a 5 ns step, which counted the same periods at tt as 1e-6 and 2 ns (`doc/ci-budget.md`, Section 3.2).

The post script `benches/startup_post.py` forms the figure with `bedcol/startup.py`. Out, the column step, the supply current and the four bias lines are read in every period, and each dark period forms a pair with the full-scale period after it. Table 13 lists the conditions under which a period fails. startup_periods is one plus the last failing period, so a period that holds between failing ones does not end the count, and a run in which no period fails counts 1.

| Condition | A period fails when |
|-----------|---------------------|
| out | out at the end of phi2 lies more than 3 mV from the steady level of its kind (dark or full scale) |
| gain error | its pair's gain error (Table 6 of the architecture, at the end of phi2) is over 5 %, or the pair forms none because out moved the same way as the column |
| supply current | idd of the period, read as the step bench reads it, is over 3 uA |
| bias lines | vbp, vbn, vcp or vcn lies more than 1 mV from its final level in the same kind of period |

The steady and final levels are the means over the last eight periods, four of each kind. The bench prints no count, so the row fails, when those periods are not steady among themselves (out spreading over more than 0.3 mV or a bias line over more than 0.1 mV, a tenth of each band), when one of them fails a condition, since start-up has then not ended inside the run, or when the column step of one of their pairs lies more than 2 % from 150 mV. The run is 128 periods long because vcp at ss_hot stays more than 1 mV from its final level until period 96 (Table 14). A uic run records no point at 0 s, so the charge of the first period is read from the first point, 2 ps in.

Table 14 gives the figures at the three corners (`signoff sim signoff/colamp_sky130.toml startup --corner tt`, and the same with `--corner ss_hot` and `--corner ff_cold`, at commit 05e3384). `signoff run signoff/colamp_sky130.toml` at commit a2740d5 printed the same counts, levels and last failing periods.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| startup_periods | 81 | 97 | 66 |
| last period with vcp more than 1 mV off | 80 | 96 | 65 |
| last period with vcn more than 1 mV off | 55 | 66 | 46 |
| last period with out more than 3 mV off | 42 | 44 | 38 |
| last period with a gain error over 5 % or none | 34 | 40 | 32 |
| last period with vbp more than 1 mV off | 32 | 36 | 29 |
| last period with vbn more than 1 mV off | 9 | 11 | 8 |
| gain error of periods 3 and 4 | 32.2 % | 36.9 % | 27.3 % |
| gain error of the last pair | 1.198 % | 1.224 % | 1.268 % |
| greatest supply current of the last eight periods | 2.688 uA | 2.735 uA | 2.651 uA |
| column step of the last pair | 150.00 mV | 149.84 mV | 150.26 mV |

The count misses the row's 10 periods at every corner, and the row stands in `signoff/pending` until the arrays' bias edge (col_bias) brings it under 10. The cascode lines charge their 1 pF from the quarter-ibias branches of 25 nA once vbn and vbp are up, and vcp comes within 1 mV of its level last. Counted by out and the gain error alone, start-up would end after period 42, 44 and 38. At tt, period 35 holds both of those while periods 36 to 42 do not. No period draws more than 3 uA. The first pair forms no gain error at any corner, because out rises with the column while the supplies ramp (dVout +274.4 mV against dVcol +620.8 mV at tt). Without the sign rule the formula reads 122.1 % there, close to the 121.7 % of the design review's start-up case (Design Review of the Column Amplifier Plan, Section 5, finding V1). At ss_hot vcp still moved by 0.04 mV over the last eight periods, inside the 0.1 mV allowed.

The bench still lacks two parts of the plan. The bias edge is the bench one with a single slice on its lines, not the arrays' edge with the line loads of 32 columns, and the confirming run on the extracted 32-column array has not been made (architecture, Section 4).

The steady levels were held once against the step bench, which starts from the operating point, at tt. Table 15 gives the result of `.venv/bin/python -m bedcol.startup build/signoff/colamp_sky130.sim.startup/spec/startup/tt build/signoff/colamp_sky130.sim.step/spec/step/tt`, run on the tt folder of the start-up run above and that of `signoff sim signoff/colamp_sky130.toml step --corner tt` at commit 7e0a731. The command fails when a level lies more than 3 mV from the step bench's, which a factor of 2 in the step or a level read on the wrong edge exceeds many times over.

| Level at the end of phi2 | Start-up, steady | Step bench | Difference |
|--------------------------|------------------|------------|------------|
| dark, after a full-scale period | 0.65789 V | 0.65791 V (period from 5 us) | -0.013 mV |
| full scale, after a dark period | 0.36148 V | 0.35943 V (period from 4 us) | +2.051 mV |

The step bench has only one full-scale period before its long repeats, and only dark periods come before it. Its levels sit about 2 mV lower before that period than after it (0.65584 V in the dark period from 3 us against 0.65791 V from 5 us), while every period of the steady start-up run follows the other kind. The output step of a pair is -296.41 mV in both runs, so the gain errors agree (1.198 % against 1.201 % at the end of phi2).
