# Wakel Review Table

## 1. Design Review Findings

Each finding of the design review (Design Review, section 2) is answered by a test or a run of the project, or by the stage that builds its part.
The findings and their answers are listed in the following table.

| ID | Finding | Test or run that answers it | Status |
|---|---|---|---|
| DR-1 | Standalone primitives fail DRC and LVS | `signoff run signoff/wakel_bitcell.toml`, items drc and lvs of wakel_pair and wakel_access, drawn as row cells at the site height | answered: drc and lvs of wakel_pair (4 devices) and wakel_access (1 device) pass in run S1-1 (Wakel Datasheet, section 2); their placement beside wakel_tapstrip is drawn with the 4x4 tile of stage 1, part 3 |
| DR-2 | Tap strips short the footer's virtual ground | stage 1: LVS of every stage-1 cell with VGND and VNB, and VPWR and VPB, as distinct ports, and wakel_tapstrip tying only VPB and VNB; wakel_array4x4 LVS follows in stage 1, part 3; the tile's LVS with the footer in stage 3 | stage-1 cells answered: lvs of wakel_bitcell with 9 distinct ports passes in run S1-1, and checks/tapstrip_ports.tcl finds no two tap-strip ports shorted; the tile remains |
| DR-3 | A sound sense amplifier can never meet its mismatch row | the sense bench of stage 2 prints offset_mv beside errors | stage 2 |
| DR-4 | The standby bench reads back before the clamp holds | the standby bench of stage 3 starts from a checked operating point and prints vgnd_mv; the 125 C long transient as second method | stage 3 |
| DR-5 | A missed fault cannot be listed under the lock | the faults check of `signoff run signoff/wakel_bitcell.toml` with the narrowed row wakel_bitcell:faults:widen_access | answered: run S1-1 holds the missed widen_access open under the narrowed row, and `signoff lock` passes |
| DR-6 | The DC bit-line sweep jumps state and prints a false margin | the write bench of stage 1, part 2 | stage 1, part 2 |
| DR-7 | The DRV cross-check cannot pass as written | the DRV bench and its transient second method of stage 1, part 2 | stage 1, part 2 |
| DR-8 | A two-instance butterfly mixes two mismatch samples | benches/hold.sp and benches/read.sp force Q and then QB of one instance in one run; the unit case of one seed run twice | answered: seed 1 repeats with SNMH 701.5 mV and SNML 714.0 mV in run S1-1X |
| DR-9 | CI is budgeted on 8 cores | the 2-core wall time of each stage's sign-off, recorded in the datasheet's budget section | stage 1, part 1 answered: 183 s on 2 cores in run S1-1; parts 2 and 3 add theirs |
| DR-10 | The footer leakage ratio is capped by the periphery and by gmin | hvt pull-ups in stage 1; the leakage budget and gmin share of the standby bench in stage 3 | stage 3 |
| DR-11 | The column write row cannot see a halved write driver | colwrite with write enable and word line together, and both halve_write_driver entries, in stages 2 and 3 | stage 2 |
| DR-12 | The area figure counts every drawn layer | wakel_bitcell.area_um2 of the sign-off against the site width times height | answered: 5.88 um^2 equals 2.40 um times 2.45 um of the LEF size in run S1-1 |
| DR-13 | The bit-line hand calculation is taken at the wrong time | the bit-line second method at t150 in stage 2 | stage 2 |
| DR-14 | The widened access device may not fail read SNM | the widen_access fault of the first stage-1 landing, and the read SNM at CR = 1 in the trend table of stage 1, part 3 | fault not caught and listed: worst read SNM 154.6 mV at CR = 1.0 in run S1-1; the trend table of stage 1, part 3 remains |

## 2. Cases of the Second Review

The six cases of the second review of the plan are recorded in Wakel Second Review Cases, section 1, with the rule that each sets for its part and the open item that carries it.
