# Wakel Review Table

## 1. Design Review Findings

Each finding of the design review (Design Review, sections 2 to 4) is answered by a test or a run of the project, or by the stage that builds its part.
The findings and their answers are listed in the following table.

| ID | Finding | Test or run that answers it | Status |
|---|---|---|---|
| DR-1 | Standalone primitives fail DRC and LVS | `signoff run signoff/wakel_bitcell.toml`, items drc and lvs of wakel_pair and wakel_access, drawn as row cells at the site height | answered: drc and lvs of wakel_pair (4 devices) and wakel_access (1 device) pass in run S1-1 (Wakel Datasheet, section 3), and the bitcell placed beside wakel_tapstrip in every flip in wakel_array4x4 passes drc and lvs in run S1-3 |
| DR-2 | Tap strips short the footer's virtual ground | stage 1: LVS of every stage-1 cell with VGND and VNB, and VPWR and VPB, as distinct ports, and wakel_tapstrip tying only VPB and VNB; LVS of wakel_array4x4 with VGND and VNB as distinct ports, and the fault tie_substrate_to_vgnd, which joins each strip's substrate tie to VGND; the tile's LVS with the footer in stage 3 | stage 1 answered: lvs of wakel_array4x4 matches 96 devices and 16 distinct ports in run S1-3, and the planted tie_substrate_to_vgnd fails it with VGND and VNB shorted; checks/tapstrip_ports.tcl finds no two tap-strip ports shorted; the tile of stage 3 remains |
| DR-3 | A sound sense amplifier can never meet its mismatch row | the sense bench (benches/sense.tcl) prints offset_mv, found by bisection on each sample, beside errors | answered: sense_150mv met in run S2-1 with 0 errors in each of the 40 samples, whose offsets differ from sample to sample (-26.9 to 55.9 mV) |
| DR-4 | The standby bench reads back before the clamp holds | the standby bench of stage 3 starts from a checked operating point and prints vgnd_mv; the 125 C long transient as second method | stage 3 |
| DR-5 | A missed fault cannot be listed under the lock | the faults check of `signoff run signoff/wakel_bitcell.toml` with the narrowed row wakel_bitcell:faults:widen_access | answered: run S1-1 holds the missed widen_access open under the narrowed row, and `signoff lock` passes |
| DR-6 | The DC bit-line sweep jumps state and prints a false margin | benches/write.sp ramps each bit line over 8 us from a checked operating point, and benches/write_trip.tcl voids a trace whose Q minus QB changes sign more than once; tests/test_write_trip.tcl feeds it a recorded jump; benches/compare_write.tcl holds the ramp to a DC sweep at tt, 27 C, 1.8 V and to a ramp of half the rate | answered: write_margin met at 45 conditions in run S1-2, least trip 480.5 mV; in run S1-2X the DC sweep agrees within 0.83 mV and the half-rate ramp within 0.34 mV |
| DR-7 | The DRV cross-check cannot pass as written | benches/drv_hold.sp, run by benches/compare_drv.tcl: the decay at tt, -40 C, 20 mV below that DRV sets the interval, then at 27 C the cell must keep Q minus QB above half its settled value 20 mV above the DRV and fall under 1 mV 20 mV below it | answered: in run S1-2X the decay takes 14.2 s, the interval is 56.7 s, and at 27 C the cell holds 74.8 of 74.8 mV at 95.8 mV and falls to 0.0001 mV at 55.8 mV |
| DR-8 | A two-instance butterfly mixes two mismatch samples | benches/hold.sp and benches/read.sp force Q and then QB of one instance in one run; the write and DRV benches also use one instance; the unit case of one seed run twice | answered: seed 1 repeats with SNMH 701.5 mV and SNML 714.0 mV on the hvt cell in run S1-1X, and with 708.7 mV and 740.4 mV on the resized cell in run S1-2X; the write and DRV benches of stage 1, part 2 keep one instance across alterparam and reset |
| DR-9 | CI is budgeted on 8 cores | the 2-core wall time of each stage's sign-off, recorded in the datasheet's budget section | stage 1, part 1 answered: 183 s on 2 cores in run S1-1; stage 1, part 2 answered: 578 s on 2 cores in run S1-2; stage 1, part 3 answered: 405 s on 2 cores in run S1-3, with the tile and four faults; stage 2, part 1 answered: the column sign-off took 92 s on 2 cores in run S2-1; stage 2, part 2 answered: the column sign-off with both 16-row columns and two faults took 489 s on 2 cores in run S2-2 |
| DR-10 | The footer leakage ratio is capped by the periphery and by gmin | the cell's standby current by pull-up choice in the sizing study; the leakage budget and gmin share of the standby bench in stage 3 | stage 3; note that the pull-ups became pfet_01v8 in stage 1, part 2 (DR-20), which raises the cell's standby current at tt and 1.8 V from 2.42 to 3.22 pA at 27 C and from 73.8 to 255 pA at 125 C in run S1-2S |
| DR-11 | The column write row cannot see a halved write driver | colwrite with write enable and word line together, and both halve_write_driver entries, in stages 2 and 3 | stage 2 answered: colwrite raises write enable and the word line together and prints min_pulse_ps; in run S2-2 halve_write_driver_column is caught by column_write, because the halved driver writes nothing within 2 ns at ss and fs, while it writes in 1131.9 to 1362.0 ps at tt; the tile's entry remains for stage 3 |
| DR-12 | The area figure counts every drawn layer | wakel_bitcell.area_um2 of the sign-off against the site width times height | answered: 5.88 um^2 equals 2.40 um times 2.45 um of the LEF size in run S1-1 |
| DR-13 | The bit-line hand calculation is taken at the wrong time | the bit-line second method at t150 in stage 2 | answered: benches/compare_bitline.tcl takes I t / C at t150 at ss, with the capacitance of the bit line and of the data line that the mux joins to it; in run S2-2X, 77.54 ps against the bench's 83.66 ps |
| DR-14 | The widened access device may not fail read SNM | the widen_access fault of the first stage-1 landing, and the read SNM at CR = 1 in the trend study (`make trends`, Wakel Bitcell Sizing Trends) | answered, fault not caught and listed: worst read SNM 154.6 mV at CR = 1.0 in run S1-1, and 151.1 mV on the resized cell in runs S1-2 and S1-3; in run S1-3T the read SNM at CR = 1.0 is 262.3 mV at tt, 27 C, 1.8 V, and at sf, 125 C the row fails only under a cell ratio near 0.97, so the fault as planned cannot fail read_snm |
| DR-15 | A read right after a write is never checked in the column | the data-line precharge and equaliser on PCHB in wakel_sense_amp, which restores both data lines with the bit lines after every write (Wakel Datasheet, section 2.2); the sense bench loads the amplifier with the extracted data-line capacitance at the column's common mode; the rows sense_input_swing and sense_input_swing4 of the bit-line benches in stage 2, part 2 | answered: in run S2-2 every read of benches/bitline.sp and its 4:1 form follows a write of opposite data in another column, and sense_input_swing (1374.4 mV) and sense_input_swing4 (1519.2 mV) are met at ss, with every bit line and data line within 24.9 mV of VDD after the 1 ns precharge |
| DR-16 | The 4:1 column and several printed figures gate nothing | the rows bitline4_swing, column_write4, half_select, half_select4 and pattern4, on wakel_column_mux4 and wakel_periphery4 | stage 2 answered: bitline4_swing, sense_input_swing4, column_write4, half_select and half_select4 are met on the extracted 16-row columns in run S2-2; pattern4 remains for stage 3 |
| DR-17 | The write window set at ss misses the column's hard corner, fs | the column's min_pulse_ps and t150 at all five corners in stage 2, part 2, and the control-and-column bench of stage 3 | stage 2 answered: run S2-2 prints min_pulse_ps at all five corners for both columns (greatest 984.4 ps, at fs through the 4:1 mux) and t150 at all five corners for the 2:1 column (greatest 83.7 ps, at ss), each read after a write; the control-and-column bench remains for stage 3 |
| DR-18 | A layout fault voids benches that probe nets inside subcells | every probed net labelled in the top cell of the assembled columns, with a unit test of the benches' probes, in stage 2, part 2 | answered: both columns label the bit lines, the data lines and every cell's Q and QB in their top cells; checks/probe_labels.tcl, run in `make test` and tested in tests/test_probe_labels.tcl, fails on any net that a column bench names without such a label; in run S2-2 halve_write_driver_column ends in a catch, not in a voided run |
| DR-19 | CI runs past 60 minutes with the 64x4 tile and the timing checks | the 2-core CI time recorded at each landing | stage 2 answered: the column sign-off took 92 s in run S2-1 and 489 s in run S2-2 on 2 cores, and the whole of .ci/run 1005 s in run S2-2C; the tiles remain for stage 3 |
| DR-20 | The drawn cell keeps no second state at 0.45 V at ss, -40 C | the sizing study (`make study`, Wakel Bitcell Sizing Study), the drv and drv_mc rows of `signoff run signoff/wakel_bitcell.toml` | answered: with pfet_01v8 pull-ups of W 0.42 um and L 0.23 um the worst DRV is 325.4 mV (fs, 125 C) and the worst mismatch sample 237.5 mV (tt, 125 C) in run S1-2, with hold, read, write and area still met; the hvt cell fails drv in run S1-2S |
| DR-21 | The default gmin hides the second state at -40 C | benches/compare_drv.tcl compares benches/drv.sp with benches/drv_gmin.sp; tests/test_drv.tcl runs the search on behavioural cells, one of which keeps a single state below a set supply | answered: in working runs while the bench was written, gmin 1e-15 gave 89.5 mV at tt, -40 C where 1e-18 gives 39.8 mV, so the bench uses 1e-18, and 1e-21 moves the DRV by at most 0.39 mV in run S1-2X; the jumps came from reltol, because 1e-5, 1e-4 and 3e-4 each left unconverged sweeps at -40 C on the extracted cell while the default 1e-3 did not, so the bench keeps the default and counts a sweep with a rising QB or an even count of crossings as lost |

## 2. Cases of the Second Review

The six cases of the second review of the plan are recorded in Wakel Second Review Cases, section 1, with the rule that each sets for its part and the open item that carries it.
