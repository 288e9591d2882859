# z-Domain Check

The z-domain check runs the extracted column slice as an integrator and compares its output, sample by sample, with the finite-gain form of bedcol Architecture, Section 6.2. With rst held low, Cf keeps its charge between periods, and a column step u in every period moves the output by about -(Cs/Cf)*u per sample. The check is the command bench `zdomain` on the cell col_slice (`.venv/bin/python -m bedcol.zdomain`). signoff runs it once at each corner and judges its figure error_ratio, which must be at most 1.

## 1 Runs

Each corner makes three ngspice runs of the extracted slice with the bench's bias edge and phase buffers, single-threaded. The phases are those of bedcol Architecture, Table 3. The output is read at 989 ns, the end of phi2, and fo is read at 478 ns, in the gap after phi1. Table 1 lists the runs.

| Run | Deck | Conditions | Gives |
|-----|------|------------|-------|
| step | zdomain_step.sp | rst low, fo starts at 0.25 V, column steps of 8 mV at 485 to 495 ns of periods 1 to 16 | the 17 samples under test |
| zero | zdomain_zero.sp | as step, with the column held at 0.45 V | the inverter gain at the end of phi2, the device capacitances, the per-sample offset |
| gain | 0.97762 | 0.97851 | 0.97291 |

The column steps of the step run are read back from the waveform, and the check stops without a figure when one lies more than 2 % from 8 mV.

## 2 Form

The samples are taken relative to the first one, Y[0] = 0, and the form is

    Y[n] = (1 - r)*Y[n-1] - g*(Cs/Cf)*u[n] + delta

with

    g = 1 / (1 + Cx/(A*Cf))
    r = 1 - g*k
    Cx = Cs + Cf + Ccn*(1 - fn) + Ccp*(1 - fp) + Cx_other + Cx_dev
    k = 1 + (Cf/A - Cfo_out + Cch/2) / (Cfo + Cfo_dev)

A is the inverter gain, and fn and fp are the slopes of gn and gp against x. k carries fo's level across phi1, while fo floats. Between the end of phi2 and the end of phi1 the output returns to its auto-zero level and pulls fo through Cfo_out, x returns to vref and pushes fo through Cf by Y/A, and the opening phi2 switch leaves on fo half of a channel charge that grows with the level by Cch per volt. The channel charge of the NMOS half falls and that of the PMOS half rises as the level rises, so their level-dependent parts add, although their fixed parts largely cancel. The column does not move in that time, so its coupling to fo drops out.

delta is the mean of Z[n] - (1 - r)*Z[n-1] over the zero-step run, with Z taken from its own first sample. It holds the fixed charge that the switches leave in every period (Design Review of the Column Amplifier Plan, finding M9) and the pull of the leak from the starting level toward the integrator's resting level.

Every sample must lie within 1 mV plus 2 % of its predicted value. error_ratio is the worst error divided by that tolerance, and worst_sample says where it lies. With the 8 mV step, a one-sample delay misses by a whole sample's change and a sign error by twice the column's part of it, both many times the tolerance.

## 3 Sources of g and r

No quantity of the form is taken from the step run, whose samples are the ones under test. Table 2 lists where each comes from.

| Symbol | Printed as | Source |
|--------|------------|--------|
| Cs, Cf, Ccn, Ccp, Cx_other | cs_ff, cf_ff, ccn_ff, ccp_ff, cx_other_ff | C elements and MIM capacitors of the extracted netlist between x and each net |
| Cfo, Cfo_out | fo_total_ff, fo_out_ff | C elements and MIM capacitors of the extracted netlist on fo, and between fo and out |
| MIM values | | the kit's model at the corner, one capacitor of each size in the gain run |
| Cx_dev | x_devices_ff | junction, overlap and intrinsic capacitance of every drain and source on x, at the end of each phi2 of the zero-step run |
| Cfo_dev | fo_devices_ff | the same on fo, at 478 ns of each period of the zero-step run |
| Cch | channel_ff | cdd + css + cds + csd of every transistor between fo and out, at the end of phi2 of zero-step samples 0 to 15, mean |
| A, fn, fp | inverter_gain, gate_n_follow, gate_p_follow | slopes of x, gn and gp against out at the end of phi2, over the zero-step run |
| delta | delta_mv | zero-step run |

The device capacitances are operating-point values of the kit's BSIM4 devices that the simulator reports (`@m.xdut.X.mMODEL[cdd]` and so on). The sum cdd + css + cds + csd is the slope of the channel charge with the level that the switch passes. In a copy of the tt zero-step deck that also saved the switches' terminal charges, it matched the slope of qd + qs within 1 %. The half share of the channel charge is the one factor of the form that is not a capacitance. It is the usual even split and is not fitted. The check prints carry_read, the slope of fo at 478 ns against the output of the period before in the zero-step run, as a cross-check of k, and k agrees with it within 0.0005 at the three corners (Table 4).

## 4 Inverter Gain

The gain run gives a held gain of 509 at tt and the zero-step run gives 233 at the end of phi2. The held gain is the slope between two settled points of a transfer phase held for 2.5 us each, which is the inverter's static gain with both gates coupled to x. At the end of a 510 ns phi2 the output is still approaching its settled value. While it moves, x holds, besides the static -out/A, the drive that the inverter needs to keep charging its load. That drive is set by the remaining settling, which grows with the distance the output travels in the period, and so with the level carried on fo. x and out at the sampling instant are therefore both linear in the level, with a ratio about half the static gain.

The form applies charge conservation at x at the sampling instant, Cx*dx = Cs*u + Cf*(Y - fo), and needs the relation between x and the output at that same instant. That is the gain read at the end of phi2, so the check uses it. The held gain would be right only for a loop that settles fully within phi2. The zero-step run shows the same thing without the form, because the slope of the output against fo's level (gain_observed) equals g with the end-of-phi2 gain and not g with the held gain.

Table 3 gives the gains and g at tt, from the tt run on the slice of 13 units. The apparent gains at earlier times were read from the same zero-step waveform with the same slope fit, outside the check.

| Quantity | Value |
|----------|-------|
| A read at 700, 800, 900 and 950 ns | 43, 111, 190, 218 |
| A read at 989 ns (inverter_gain) | 233 |
| held A (inverter_gain_held) | 509 |
| g with the end-of-phi2 A (gain) | 0.9775 |
| g with the held A (gain_held) | 0.9896 |
| g seen in the zero-step run (gain_observed) | 0.9776 |

## 5 Results

Table 4 gives the figures at the three locked corners, from the sign-off run of the present slice (`signoff run signoff/colamp_sky130.toml`). The figures of Section 4 and the times below were read on the slice of 13 inverter units that came before it, with a configuration that held only the slice and this bench. error_ratio_held is the same form with the held gain, error_ratio_wiring the form with the netlist's C elements and MIM capacitors alone, and ideal_error_ratio the ideal integrator -(Cs/Cf)/(1 - z^-1) with its own offset.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| error_ratio | 0.491 | 0.342 | 0.785 |
| worst_sample | 10 | 11 | 6 |
| worst_error_mv | 3.34 | 1.85 | 5.19 |
| inverter_gain | 236.7 | 240.3 | 193.3 |
| inverter_gain_held | 499.9 | 504.2 | 426.4 |
| gain | 0.97762 | 0.97851 | 0.97291 |
| gain_observed | 0.97776 | 0.97858 | 0.97274 |
| channel_ff | 8.87 | 7.82 | 9.35 |
| fo_devices_ff | 3.27 | 3.58 | 2.97 |
| carry | 0.98003 | 0.97923 | 0.97967 |
| carry_read | 0.98027 | 0.97882 | 0.97996 |
| carry_wiring | 0.94645 | 0.95278 | 0.93988 |
| leak_r | 0.04190 | 0.04182 | 0.04687 |
| delta_mv | 50.50 | 40.22 | 68.12 |
| error_ratio_held | 3.03 | 2.90 | 3.17 |
| error_ratio_wiring | 7.28 | 6.26 | 8.39 |
| ideal_error_ratio | 16.80 | 18.66 | 17.23 |

The ideal integrator misses by 17 to 19 times the tolerance, as finding R10 of the Design Review of the Column Amplifier Plan expected of a finite-gain slice.

The bench's own time, three ngspice runs and the check, was 33 s at tt, 27 s at ss_hot and 31 s at ff_cold on one core (`taskset -c 4`, with the header and netlist of the runs above).

## 6 Carry of fo

The netlist's capacitors alone give k = 0.9465 at tt, against 0.9803 read from fo. They hold 7.6 fF of wiring between fo and out, which the output's return to its auto-zero level couples onto fo. Most of it is cancelled by the phi2 switch. In the copy of the tt zero-step deck of Section 3, its channel charge (NMOS electrons and PMOS holes together) went from -2.4 fC at a level of 0.32 V to +2.8 fC at 0.91 V, and fo stepped at the opening of phi2 by 41 mV more per volt of level. The channel capacitance averages 8.9 fF, and half of it acts on fo. The simulator holds this charge in the kit's device models and not as C elements in the netlist. The nine transistors on fo add 3.3 fF of junction and overlap capacitance to its 134 fF.

## 7 Tests

The unit tests build slices that obey the form exactly, as simulator output, and run the check on them (`.venv/bin/python -m pytest -q tests/test_zdomain.py`, 77 cases). Table 5 lists what they hold.

| Case | Expected |
|------|----------|
| a sample 1 % inside and 1 % outside its tolerance, first and last sample | passes, fails |
| two errors of different ratio, in both orders | the greater is reported, with its sample |
| the step run delayed by one sample | error_ratio above 1 |
| the step run with the column's sign turned round | error_ratio above 1 |
| a run's output missing, cut short, garbled, or without the device capacitances | no figure |
| a device capacitance of zero | no figure |
| a column step 2.1 % off 8 mV | no figure |
| a netlist with a resistor, a garbled line, m= on a counted device, or no switch between fo and out | no figure |
| hand values of g, k, r, Cx and the recursion | equal |
