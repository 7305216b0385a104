.. ==============================================================================
.. design_review.rst
.. The project's review table
.. ==============================================================================

==========================
Wakel Design Review Table
==========================

1. Design Review Findings
=========================

Each finding of the design review (Design Review, sections 2 to 5) is answered by a test or a run of the project, or by the part of a stage that builds what it concerns.
A finding is rated high where a sound design would fail sign-off or a faulty design or a false figure would pass, medium where a check, a budget or a statistic is weaker than planned without a known design passing through it, and low where a figure is misstated without changing a verdict.
The runs are those of Wakel Datasheet, section 4.
The findings, their fixes and the tests that cover them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 25 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - Standalone primitives fail DRC and LVS.
     - high
     - wakel_pair and wakel_access are drawn at the site height with rails and body pins, as row cells whose tap is wakel_tapstrip.
     - ``signoff run signoff/wakel_bitcell.toml``, items drc and lvs of wakel_pair and wakel_access
     - answered: drc and lvs of wakel_pair (4 devices) and wakel_access (1 device) pass in run S1-1, and the bitcell placed beside wakel_tapstrip in every flip in wakel_array4x4 passes drc and lvs in run S1-3
   * - DR-2
     - Tap strips short the footer's virtual ground.
     - high
     - Every cell has body pins VPB and VNB apart from VPWR and VGND, and the tap strip ties only the bodies.
     - LVS of every stage-1 cell with VGND and VNB, and VPWR and VPB, as distinct ports; LVS of wakel_array4x4 and the fault tie_substrate_to_vgnd; checks/tapstrip_ports.tcl; the core's and the tile's LVS in stage 3
     - stage 1 answered: lvs of wakel_array4x4 matches 96 devices and 16 distinct ports in run S1-3, and the planted tie_substrate_to_vgnd fails it with VGND and VNB shorted; checks/tapstrip_ports.tcl finds no two tap-strip ports shorted. Core answered: lvs of wakel_core16x16 matches 1536 devices and 52 ports with VGNDV, VPWR, VPB and VNB distinct in run S3-1C. The tile with its footer remains for a later part of stage 3
   * - DR-3
     - A sound sense amplifier can never meet its mismatch row.
     - high
     - The sense bench prints the input offset, found by a fixed count of bisections, beside the error count.
     - benches/sense.tcl, row sense_150mv of ``signoff run signoff/wakel_column.toml``
     - answered: sense_150mv met in run S2-1 with 0 errors in each of the 40 samples, whose offsets differ from sample to sample (-26.9 to 55.9 mV)
   * - DR-4
     - The standby bench reads back before the clamp holds.
     - high
     - The settled VGNDV is found from four cells cut from the extracted core and the extracted footer, the core run starts there with every node set to its pattern level, every cell is checked, and a run whose VGNDV moves by more than 5 mV is voided.
     - benches/standby.tcl at every corner (vgnd_mv, drift_mv, errors); benches/compare_standby.tcl, a 50 us transient from the active state at fs, 125 C
     - answered: VGNDV 294.8 to 665.1 mV over the five corners with no cell lost and drift under 0.01 mV in run S3-2R, and the operating point of the whole core behind the footer within 0.03 mV of it; the long transient settles within 0.01 % of the bench's VGNDV and its leakage ratio in run S3-2RX. The read-back through the periphery comes with the tile (build:bench:wakeup)
   * - DR-5
     - A missed fault cannot be listed under the lock.
     - medium
     - The locked list holds NAME:faults:* for each configuration, narrowed to the missed fault's name when one is not caught.
     - the faults check of ``signoff run signoff/wakel_bitcell.toml`` with the narrowed row wakel_bitcell:faults:widen_access
     - answered: run S1-1 holds the missed widen_access open under the narrowed row, and ``signoff lock`` passes
   * - DR-6
     - The DC bit-line sweep jumps state and prints a false margin.
     - high
     - The trip is taken from a slow ramp after a checked operating point, and a trace whose Q minus QB changes sign more than once is voided.
     - benches/write.sp with benches/write_trip.tcl; tests/test_write_trip.tcl feeds it a recorded jump; benches/compare_write.tcl against a DC sweep and a ramp of half the rate
     - answered: write_margin met at 45 conditions in run S1-2, least trip 480.5 mV; in run S1-2X the DC sweep agrees within 0.83 mV and the half-rate ramp within 0.34 mV
   * - DR-7
     - The DRV cross-check cannot pass as written.
     - medium
     - Held means Q minus QB above half its settled value, lost means under 1 mV, and the interval comes from the decay measured at -40 C.
     - benches/drv_hold.sp, run by benches/compare_drv.tcl, 20 mV above and below the DRV at tt, 27 C
     - answered: in run S1-2X the decay takes 14.2 s, the interval is 56.7 s, and at 27 C the cell holds 74.8 of 74.8 mV at 95.8 mV and falls to 0.0001 mV at 55.8 mV
   * - DR-8
     - A two-instance butterfly mixes two mismatch samples.
     - medium
     - Both halves of the butterfly come from one instance in one run, forced in turn by alterparam or reset, which keep the sample.
     - benches/hold.sp and benches/read.sp; benches/repeat_sample.tcl runs one seed twice
     - answered: seed 1 repeats with SNMH 701.5 mV and SNML 714.0 mV on the hvt cell in run S1-1X, and with 708.7 mV and 740.4 mV on the resized cell in run S1-2X; the write and DRV benches keep one instance across alterparam and reset
   * - DR-9
     - CI is budgeted on 8 cores.
     - medium
     - The budget is a count of runs times a cost measured on 2 cores, and the decks load the models as the sign-off's header does.
     - the 2-core wall time of each stage's sign-off and of .ci/run, in Wakel Datasheet, section 5
     - answered at each landing: 183 s (S1-1), 578 s (S1-2), 405 s (S1-3) and 518 s (S2-R) for the bitcell sign-off, 92 s (S2-1) and 489 s (S2-2) for the column sign-off, 1125 s for the whole of .ci/run in run S2-RC, 2498 s in run S3-1C with the array sign-off of the core and the decoder (1283 s), 2594 s in run S3-1F, 2743 s in run S3-2C with the footer's standby bench, and 3848 s in run S3-2RC on a slower machine, over the limit; the later stage-3 landings remain
   * - DR-10
     - The footer leakage ratio is capped by the periphery and by gmin.
     - medium
     - The periphery's leakage is reported beside the ratio, and the standby benches check the share of gmin in each current.
     - the cell's standby current by pull-up choice in the sizing study; the leakage budget by block and the gmin share of the standby bench
     - answered: the leakage budget by block (doc/leakage.md, run S3-2B) puts the decoder at 86.8 % of the tile's standby current at tt, 27 C, the eight peripheries at 10.9 % and the core at 2.3 %; the standby bench bounds gmin's share of every current it prints under 0.05 % at every corner in run S3-2R. The pull-ups became pfet_01v8 (DR-20), which raises the cell's standby current at tt and 1.8 V from 2.42 to 3.22 pA at 27 C and from 73.8 to 255 pA at 125 C in run S1-2S. The decoder's word-line drivers are not gated, which the closing note of stage 3, part 2 lists
   * - DR-11
     - The column write row cannot see a halved write driver.
     - high
     - colwrite raises write enable and the word line together and prints the shortest word-line pulse that writes, and each fault entry names one row.
     - the write benches colwrite and colwrite4; the faults halve_write_driver_column and halve_write_driver_tile
     - column answered: in run S2-2 halve_write_driver_column is caught by column_write, because the halved driver writes nothing within 2 ns at ss and fs, while it writes in 1131.9 to 1362.0 ps at tt. The tile's entry remains for a later part of stage 3
   * - DR-12
     - The area figure counts every drawn layer.
     - low
     - Every layer stays inside the site boundary.
     - wakel_bitcell.area_um2 of the sign-off against the site width times height
     - answered: 5.88 um^2 equals 2.40 um times 2.45 um of the LEF size in run S1-1
   * - DR-13
     - The bit-line hand calculation is taken at the wrong time.
     - low
     - The hand calculation is taken at t150.
     - benches/compare_bitline.tcl, I t / C at t150 at ss with the bit line's and the data line's capacitance
     - answered: in run S2-2X, 77.54 ps against the bench's 83.66 ps
   * - DR-14
     - The widened access device may not fail read SNM.
     - medium
     - The fault is planted with the bitcell and stands as a listed miss with its figure when read_snm does not fail, and the cell is never sized to expose it.
     - the fault widen_access on the locked read row, and the read SNM at CR = 1 in the trend study (``make trends``, Wakel Bitcell Sizing Trends)
     - answered, fault not caught and listed as wakel_bitcell:faults:widen_access: worst read SNM 154.6 mV in run S1-1, and 151.1 mV on the resized cell in runs S1-2 and S1-3; in run S1-3T the row fails only under a cell ratio near 0.97. The same patch is caught by the project's mismatch row (DR-28)
   * - DR-15
     - A read right after a write is never checked in the column.
     - high
     - The data-line precharge on PCHB restores both data lines with the bit lines, and the bit-line benches read after a write of opposite data in another column.
     - the rows sense_input_swing and sense_input_swing4 of benches/column.tcl
     - answered: every read of run S2-2 follows a write of opposite data in another column, and sense_input_swing (1374.4 mV) and sense_input_swing4 (1519.2 mV) are met at ss, with every bit line and data line within 24.9 mV of VDD after the 1 ns precharge
   * - DR-16
     - The 4:1 column and several printed figures gate nothing.
     - high
     - Locked rows hold the 4:1 column to the limits of the 2:1 column, and both columns and both tiles to zero half-select and pattern errors.
     - the rows bitline4_swing, column_write4, half_select, half_select4 and pattern4
     - column answered: bitline4_swing, sense_input_swing4, column_write4, half_select and half_select4 are met on the extracted 16-row columns in run S2-2. pattern4 remains for the 64x4 tile of stage 3
   * - DR-17
     - The write window set at ss misses the column's hard corner, fs.
     - high
     - The write window and the sense delay are derived at the corner with the largest ratio of column time to control delay, over all five corners.
     - min_pulse_ps and t150 at all five corners; the window bench of the control and the column
     - column answered: run S2-2 prints min_pulse_ps at all five corners for both columns (greatest 984.4 ps, at fs through the 4:1 mux) and t150 at all five corners for the 2:1 column (greatest 83.7 ps, at ss), each read after a write. The window bench is answered by stage 3, part 3
   * - DR-18
     - A layout fault voids benches that probe nets inside subcells.
     - medium
     - Every net that a bench of an assembled cell probes is labelled in that top cell with its schematic name.
     - checks/probe_labels.tcl in ``make test``, tested in tests/test_probe_labels.tcl
     - answered: both columns label the bit lines, the data lines and every cell's Q and QB in their top cells, and in run S2-2 halve_write_driver_column ends in a catch, not in a voided run
   * - DR-19
     - CI runs past 60 minutes with the 64x4 tile and the timing checks.
     - medium
     - One extracted slice is timed on 2 cores before the tile is drawn, pattern4 runs on a trimmed 64x4 array, and the timing checks fold into the pattern transient.
     - the 2-core CI time recorded at each landing
     - stage 2 answered: the column sign-off took 92 s in run S2-1 and 489 s in run S2-2 on 2 cores, and the whole of .ci/run 1005 s in run S2-2C, 1125 s in run S2-RC and 2498 to 2594 s in runs S3-1C and S3-1F, with the decoder bench on the whole core. The tiles remain for stage 3
   * - DR-20
     - The drawn cell keeps no second state at 0.45 V at ss, -40 C.
     - high
     - The pull-ups are pfet_01v8 of W 0.42 um and L 0.23 um, chosen by the DRV rows first and by leakage second in a recorded study.
     - the sizing study (``make study``, Wakel Bitcell Sizing Study); the drv and drv_mc rows of ``signoff run signoff/wakel_bitcell.toml``
     - answered: the worst DRV is 325.4 mV (fs, 125 C) and the worst mismatch sample 237.5 mV (tt, 125 C) in run S1-2, with hold, read, write and area still met; the hvt cell fails drv in run S1-2S
   * - DR-21
     - The default gmin hides the second state at -40 C.
     - high
     - The DRV bench sets gmin to 1e-18, and a supply at which only Q = QB is found counts as an SNM of zero.
     - benches/compare_drv.tcl compares benches/drv.sp with benches/drv_gmin.sp; tests/test_drv.tcl runs the search on behavioural cells, one of which keeps a single state below a set supply
     - answered: gmin 1e-21 moves the DRV by at most 0.39 mV in run S1-2X. The jumps came from reltol, because 1e-5, 1e-4 and 3e-4 each left unconverged sweeps at -40 C on the extracted cell while the default 1e-3 did not, so the bench keeps the default and counts a sweep with a rising QB or an even count of crossings as lost
   * - DR-22
     - The standby operating point can land on the metastable point, and the clamp, not the footer, sets the leakage ratio.
     - high
     - The footer's width is set by the active-mode bounce of VGNDV and the clamp by the standby figures; the operating point starts from nodesets with VGNDV near its settled value, and every cell's Q minus QB is checked after it.
     - the standby bench at every corner (vgnd_mv, errors, leakage_ratio, bounce_mv), with its 125 C figure against a long transient; tests/test_standby.tcl refuses a cell near Q = QB
     - answered: footer 60 um for a bounce of 27.8 mV at ss, clamp 0.42/0.15 um for a leakage ratio of 8.844 at tt with every supply of the footer cell counted, no cell lost at any corner in run S3-2R. ngspice's own operating point from nodesets of the storage nodes still landed on Q = QB at sf, -40 C in run S3-2W, so the core run starts from every node's level without one
   * - DR-23
     - The sense latch is released as the precharge ends, so a read after a read of opposite data fails.
     - high
     - SAE is low whenever PCHB is low, so the precharge resets both latch nodes, and DOUT is held by a read-data latch in wakel_data_io that loads only while SAE is high.
     - the window bench at every corner, which reads after a read and after a write of opposite data and holds DOUT across an idle and a write cycle; the pattern bench
     - open, answered by stage 3, part 3 (the control, the data cell and the window bench)
   * - DR-24
     - gmin of 1e-15 fails the standby benches' own 1 % check.
     - high
     - The standby benches set gmin to 1e-18 and abstol to 1e-21, as the DRV bench does, and keep the 1 % check.
     - the gmin share of each current printed by the standby bench at every corner, and a unit case over 1 %
     - answered: the standby decks run at gmin 1e-18 and abstol 1e-21 (the butterfly deck at abstol 1e-15, because its forced nodes carry microamperes, and the three decks of the whole core at 1e-14, because a 0.1 pA supply current is resolved only to about 1e-14 A through the rails' wiring), the bound of gmin's current is at most 0.043 % of the smaller of the two standby currents in run S3-2R, and tests/test_standby.tcl refuses a share of 1.006 %
   * - DR-25
     - CI runs about 11 tile transients where the budget counted 4.
     - high
     - Every transient and extraction is counted, the window slice is timed before the tile is drawn, and the pattern and standby transients run on a trimmed tile where the plan passes the limit.
     - the 2-core wall time of the decoder bench, of the window slice and of CI at each stage-3 landing
     - decoder answered: the decoder bench on the whole extracted core took 948 s at five corners and its fault copy 307 s on 2 cores in run S3-1C, with every coupling of the core but those between word lines grounded and 15 ps steps (Wakel Datasheet, section 5). The standby bench at five corners added about 3 minutes to the array's rows (1147 s in run S3-2C), and .ci/run took 2743 s. On a machine some 1.3 to 1.5 times slower, .ci/run took 3848 s in run S3-2RC, over the limit, so the stage-3 benches must be made faster before the window slice and the tile's planned time are added in stage 3, part 3
   * - DR-26
     - The Liberty cannot be rebuilt in CI, so a drifted clock-to-output passes.
     - high
     - ``make liberty`` writes a committed timing report, ``make`` generates the Liberty from it, and the CI pattern transient holds clk_q_ps within 10 % of the Liberty's value at each of its corners.
     - a unit case of the comparison 11 % off, and the comparison printed at tt, ss and ff in CI
     - open, answered by the timing bench and the Liberty views of a later part of stage 3
   * - DR-27
     - A word line pulsed by the decoder's enable race writes a wrong row unseen.
     - high
     - The pattern benches count as an error any word line other than the addressed one above 10 % of the supply in any cycle.
     - the pattern row at tt, ss and ff, and a unit case of the reduction with a stray word-line pulse; the decoder bench counts the same errors from ideal inputs
     - decoder answered: the decoder bench counts any other word line above 10 % at either end in each cycle, with ideal inputs, and decoder_row_alias, which raises two word lines for address 4, is caught in run S3-1C. The pattern bench of the tile, with the real control, remains for a later part of stage 3
   * - DR-28
     - The read row judges no mismatch at its worst condition, so the widened access device passes.
     - high
     - The project row read_snm_mismatch holds the read SNM at or above 150 mV in every one of 40 mismatch samples at sf, 125 C, 1.62 and 1.98 V, and the widen_access patch has a second named entry on it.
     - the row read_snm_mismatch and the fault widen_access_mismatch of ``signoff run signoff/wakel_bitcell.toml``
     - answered: in run S2-R the chosen cell's least samples are 170.3 mV at 1.62 V and 177.3 mV at 1.98 V, and widen_access_mismatch is caught with a least sample of 64.2 mV at 1.98 V, while the entry on the locked row stays listed (DR-14)

2. Cases of the Second Review
=============================

A second reading of the plan and the specification raised six cases, none of them simulated.
Each held for the plan, and each concerns a part that was not built when it was read.
Its rule is written into the reason of that part's open item in signoff/pending, where it stays until the part is built and the case is run as a row of the project's own configuration.
The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 38 25

   * - Case
     - Failing case, in brief
     - Severity
     - Rule for the part
     - Open item
   * - 1
     - The tile's amplifiers can be enabled before the bit lines reach 150 mV, and every row still passes.
     - high
     - The pattern bench measures each amplifier's input differential at sense enable on every read and counts a correct-sign differential under 150 mV as an error, in ``make crossings`` too.
     - wakel_array:spec:pattern
   * - 2
     - No block latches address, data or write enable, so an address that changes after the clock edge opens a second word line during a write.
     - high
     - wakel_control latches address, write data and write enable at the rising clock edge and holds read data until the next access. The pattern bench changes its inputs right after the stated hold time.
     - build:cell:wakel_control
   * - 3
     - A write-then-read pattern can hide a half-select flip and a failed precharge.
     - high
     - The pattern writes all four words before reading any, then repeats with inverted data, and orders the accesses so that every read follows opposite data on the bit lines and data lines.
     - wakel_array:spec:pattern
   * - 4
     - An access in standby or during wake-up is not blocked, and no wake-up time is defined.
     - high
     - Word-line and write enables are gated off in standby and until the virtual ground has recovered. The wake-up time is published, and the standby bench attempts an access in standby and reads at exactly the wake-up time.
     - wakel_array:spec:retention, build:cell:wakel_control
   * - 5
     - The 64x4 tile and its 4:1 mux have no functional simulation.
     - high
     - The 64x4 tile is a cell of its own. The column benches run through the 4:1 mux, and the pattern bench runs on the extracted variant, with open items until met.
     - wakel_array:spec:pattern4 (the 4:1 column benches are met in run S2-2)
   * - 6
     - The Liberty timing has no bench behind it, and the pattern row has no clock period.
     - high
     - A tile bench measures setup, hold, clock-to-output and minimum period at tt, ss and ff. The Liberty is generated from it, and the pattern row runs at the Liberty's minimum period.
     - build:bench:timing, build:view:liberty_tt, build:view:liberty_ss, build:view:liberty_ff

3. Findings of the Issues
=========================

A fault that an issue found in a landed block is listed in the following table with the run that answers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Issue
     - Failing case
     - Severity
     - Fix
     - Status
   * - 25
     - The footer's gate driver leaked more than the footer saved, and the ratio left its supply out.
     - high
     - Every supply counted at an operating point; hvt pull-up.
     - answered: ratio 8.844 at tt, at least 1.247 elsewhere (run S3-2R)
