# Wakel Datasheet

## 1. Bitcell

### 1.1 Design

wakel_bitcell is a six-transistor cell drawn with the ordinary SKY130 logic rules, without a core-area layer or a special SRAM device.
It is assembled from one wakel_pair, the cross-coupled inverters, and two wakel_access devices that share their storage-node diffusion with the pull-downs.
Every device is painted by the project's generator, because the kit's device generators add contacts and spacing that a bitcell cannot afford.

The device sizes are given in the following table.

| Device | Model | W (um) | L (um) | Count |
|---|---|---|---|---|
| pull-down | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 2 |
| pull-up | sky130_fd_pr__pfet_01v8 | 0.42 | 0.23 | 2 |
| access | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2 |

The cell ratio is CR = (W/L) of the pull-down over (W/L) of the access device, and the pull-up ratio is PR = (W/L) of the pull-up over (W/L) of the access device.
The cell has CR = 1.52 and PR = 0.65.

The pull-ups are standard-threshold devices with a long channel, chosen by the data-retention rows first and by leakage second (section 1.7).

The layout of wakel_bitcell is shown in the following figure, drawn by `make pictures` from the built GDS.
The bit lines run in met2 at the cell's sides, the word line crosses in met1, and the pull-ups sit in the n-well of the upper half.

![wakel_bitcell layout](wakel_bitcell.png)

### 1.2 Site and Cell Sizes

Every cell of the library is a row cell on wakel_site, which is 0.04 um wide and 2.45 um high.
The site height is the bitcell pitch along the bit line.
The site width is a placement grid and not the bitcell pitch, because the tap strip and the primitives are narrower than the bitcell and must also fall on whole sites.
The bitcell is 61 sites wide, so its pitch along the word line, and the column pitch of the periphery, is 2.44 um.

The cell sizes are given in the following table, as Magic writes them into the LEF views and the sign-off measures them in run S1-3.
The area is the bounding box of all drawn layers, which is exactly the site width times the site height for every row cell (design review DR-12).
wakel_array4x4 is a block of four rows and four columns between two tap strips (section 1.11).

| Cell | Width (um) | Height (um) | Area (um^2) |
|---|---|---|---|
| wakel_bitcell | 2.44 | 2.45 | 5.978 |
| wakel_pair | 1.96 | 2.45 | 4.802 |
| wakel_access | 0.96 | 2.45 | 2.352 |
| wakel_tapstrip | 0.84 | 2.45 | 2.058 |
| wakel_array4x4 | 11.44 | 9.80 | 112.11 |

### 1.3 Ports

The ports of wakel_bitcell are given in the following table.
VGND is kept apart from VNB and VPWR apart from VPB, so that a later gated-ground footer can lift VGND while the substrate stays at ground.
The bit cell holds no well tap, and wakel_tapstrip ties VPB and VNB only.

| Port | Direction | Layer | Run | Description |
|---|---|---|---|---|
| BL | inout | met2 | vertical, full height | bit line, access device to Q |
| BLB | inout | met2 | vertical, full height | complementary bit line, access device to QB |
| WL | input | met1 | horizontal, full width | word line, both access gates |
| Q | inout | li1 | inside the cell | storage node, labelled for probing |
| QB | inout | li1 | inside the cell | complementary storage node, labelled for probing |
| VPWR | inout | met1 | rail at the top edge | pull-up sources |
| VGND | inout | met1 | rail at the bottom edge | pull-down sources |
| VPB | inout | nwell | upper part, above 1.215 um | body of the pull-ups |
| VNB | inout | pwell | lower part, below 1.215 um | body of the pull-downs and access devices |

The rails are 0.48 um wide where two rows abut, and each cell holds half of that.
wakel_tapstrip carries VPB and VNB on vertical met2 straps over its taps, and VPWR and VGND on the same met1 rails as the bitcell.

### 1.4 Operating Conditions

The supply range is 1.62 V to 1.98 V and the temperature range is -40 C to 125 C.
Every row of the bitcell is judged at each process corner of the following table and at every combination of -40 C, 27 C and 125 C with 1.62 V, 1.80 V and 1.98 V, which replaces the corner's own supply and temperature.

| Corner | Process | Kit resistors and capacitors |
|---|---|---|
| tt | tt | typical |
| ss | ss | high |
| ff | ff | low |
| sf | sf | typical |
| fs | fs | typical |

Note that the kit's skewed corners do not name the nfet first.
In sf the nfet is fast and the pfet slow, as the saturation currents of the kit's models at that corner show, and fs is the opposite skew.
The read SNM is therefore least at sf, where the pull-ups are weak, and the write trip and the data-retention voltage at fs, where they are strong.

### 1.5 Measurement

Every bench simulates one instance of the extracted cell, so that a mismatch sample is one cell (design review DR-8).

The hold and read butterflies force Q through a source and read QB, and then force QB and read Q, in the same run.
The sweeps step by 1 mV.
Each lobe's static noise margin is the side of the largest square that fits in it, found in axes rotated by 45 degrees.
The reported SNM is min(SNMH, SNML).
In the hold bench the word line is low, and in the read bench the word line and both bit lines are at the supply.
The read bench also records the current drawn from the Q source in the forward sweep, the N-curve.
Its static voltage noise margin (SVNM) is the distance from the first zero crossing to the second, and its static current noise margin (SINM) is the peak current between them.
A read lobe that vanishes in a mismatch sample prints an SNM, SVNM and SINM of 0.

The write bench holds the word line high and ramps one bit line from the supply to 0 V over 8 us, after an operating point that is checked to hold the opposite data.
The write trip is the bit-line voltage at which Q crosses QB, and trip_mv is the lower of writing 0 through BL and writing 1 through BLB.
In the same run the word line is then ramped from 0 V with that bit line at 0 V, and the word-line margin is the supply minus the word-line voltage at the flip.
A ramp is used because a DC sweep of the bit line can jump to the written state near its start and print a false margin (design review DR-6).
A trace in which Q minus QB changes sign more than once, or never, voids the run.

The data-retention bench first checks that the cell holds both states at the corner's supply.
It then lowers the supply, with the bit lines and the n-well, from 0.70 V in steps of 25 mV, and at each step forces Q through 1 kohm from 20 mV below 0 V to 20 mV above the supply while QB is free.
Each zero crossing of the forcing current is a point where the two curves of the hold butterfly meet, so the hold SNM is above zero exactly while the current crosses zero three times.
At the first step with a single crossing, six bisections follow, and the DRV is the lowest supply that kept three crossings, within 0.4 mV above the true value.
The bench runs with gmin of 1e-18, because the cell's currents at -40 C and some 50 mV are near 1e-17 A, and with ngspice's default reltol, because tighter values leave unconverged points at -40 C.
Each supply is swept up to three times, from the state at Q = 0, from the state at Q = vdd and in half steps, until a sweep converges.
A rise of QB along a sweep marks a point that Newton left unconverged, and up to two such points take the crossing state of the point before them, while more, or an even count of crossings, fail the sweep.
A supply where no sweep converges counts as a lost second state, which can only raise the DRV.

The leakage bench holds Q low with the word line low and both bit lines at the supply, and reads the current of each source at the operating point.

### 1.6 Sign-off Figures

All figures of this section come from run S1-2 of section 4, on the extracted cell, and run S1-3 repeats every worst figure of the first table.
The rows of the specification are given in the following table, each with its worst condition.

| Row | Limit | Worst | Condition | Status |
|---|---|---|---|---|
| hold_snm | at least 300 mV | 557.4 mV | sf, -40 C, 1.62 V | met |
| read_snm | at least 150 mV | 237.5 mV | sf, 125 C, 1.62 V | met |
| write_margin | at least 250 mV | 480.5 mV | fs, -40 C, 1.62 V | met |
| drv | at most 450 mV | 325.4 mV | fs, 125 C | met |
| drv_mc | at most 450 mV, every sample | 237.5 mV | tt, 125 C, 40 samples | met |
| bitcell_area | at most 8 um^2 | 5.978 um^2 | bounding box | met |
| bitcell_area_small (stretch) | at most 6 um^2 | 5.978 um^2 | bounding box | met |
| read_snm_3sigma (stretch) | at least 100 mV | 217.1 mV | tt, 125 C, 1.62 V, 40 samples | met |
| read_snm_mismatch | at least 150 mV, every sample | 170.3 mV | sf, 125 C, 1.62 V, 40 samples | met in run S2-R |

The project row read_snm_mismatch judges the read SNM of 40 mismatch samples where the locked read row is least, at sf and 125 C, at 1.62 and 1.98 V, because the locked row judges no mismatch there and a 256-bit tile holds cells near three sigma (design review DR-28).
In run S2-R the least sample reads 170.3 mV at 1.62 V (seed 4) and 177.3 mV at 1.98 V (seed 18).

The least value of each figure at each process corner, over the nine supply and temperature conditions, and the greatest DRV over the three temperatures, are given in the following table.

| Corner | Hold SNM (mV) | Read SNM (mV) | SVNM (mV) | SINM (uA) | Write trip (mV) | Word-line margin (mV) | DRV (mV) |
|---|---|---|---|---|---|---|---|
| tt | 633.0 | 310.0 | 525.6 | 135.9 | 612.4 | 634.4 | 160.5 |
| ss | 649.9 | 348.3 | 562.7 | 124.7 | 544.7 | 565.7 | 155.1 |
| ff | 608.4 | 270.9 | 489.6 | 143.8 | 671.1 | 690.9 | 160.5 |
| sf | 557.4 | 237.5 | 387.1 | 119.9 | 750.0 | 781.8 | 204.3 |
| fs | 657.3 | 373.1 | 616.4 | 137.2 | 480.5 | 493.6 | 325.4 |

At tt, 27 C and 1.8 V the cell has a hold SNM of 702.7 mV, a read SNM of 350.6 mV, an SVNM of 610.1 mV, an SINM of 195.7 uA, a write trip of 730.5 mV, a word-line margin of 757.0 mV and a DRV of 75.8 mV.
The read SNM is least at 125 C and 1.62 V on every corner, while the SVNM of sf, tt and ff is least at -40 C and 1.62 V.
At sf, -40 C and 1.62 V the N-curve crosses zero five times, and its SVNM is measured between the first two crossings.
The DRV is greatest at 125 C on every corner but sf, where the slow pull-ups set it at -40 C.

At the crossing corners of run S1-3K (ss at -40 C with the kit's resistors and capacitors low, ff at 125 C and 1.62 V with them high) every row is met, with a least hold SNM of 608.4 mV, read SNM of 270.9 mV and write trip of 546.1 mV and a greatest DRV of 160.5 mV (Wakel Crossing Corners, section 2).
Each figure equals that of the locked corner at the same temperature and supply, because the extracted cell holds no kit resistor or capacitor and its wiring capacitance is fixed by the extraction.

The project's own margin check (checks/margins.tcl) compares each write trip with its word-line margin and each read SNM with its SVNM at the 45 conditions.
Both must be positive together, and every pair of conditions whose first figures differ by more than 20 mV must be ordered the same way by the second.
The write pair agrees at every condition and pair in run S1-2.
The read pair agrees in sign, but 169 of 820 pairs are ordered the other way, because the SVNM rises with the supply far faster than the read SNM.
That disagreement is a listed miss of the check and does not stop CI.

### 1.7 Sizing and Standby Current

The cell of stage 1, part 1 had hvt pull-ups of W 0.42 um and L 0.15 um, and it lost its second state at 0.45 V at ss, -40 C (design review DR-20).
Six extracted candidates were run through every row, and they are recorded with their figures in the Wakel Bitcell Sizing Study (run S1-2S).
The hvt cell's DRV is 505.1 mV at ss, -40 C, where the high threshold leaves its pull-up too weak to hold the high node against the pull-down's leakage.
Standard pull-ups of L 0.15 um meet every row, but their DRV reaches 439.4 mV at fs, 125 C, with no room for mismatch.
Lengthening the pull-up lowers the DRV at fs, where the pull-ups are strong, and raises the write trip, at a small cost in read SNM.
The cell is 61 sites wide with pull-up lengths of 0.20 um and 0.23 um and 62 sites wide with 0.25 um, so 0.23 um is the longest candidate that keeps the cell under the 6 um^2 stretch row.

The cost of the choice is standby current, which is given in the following table for the chosen cell and the hvt cell at tt and 1.8 V, with the word line low and both bit lines at the supply (run S1-2S).

| Cell | 27 C (pA) | 125 C (pA) | 256 cells at 125 C (nA) |
|---|---|---|---|
| pfet_01v8, L 0.23 um (chosen) | 3.22 | 255 | 65.3 |
| pfet_01v8_hvt, L 0.15 um | 2.42 | 73.8 | 18.9 |

The chosen cell draws 3.5 times the hvt cell's current at 125 C.
The footer's leakage row of the tile is a stretch row, and the data-retention rows bind, so the standard pull-ups are kept.

### 1.8 Monte Carlo

In run S1-2, drv_mc holds at each of the 40 mismatch samples at tt and each temperature, and the read SNM's mean minus three standard deviations is least at 125 C and 1.62 V.
The 500-sample runs of `make mc` (run S1-2M, seeds 1 to 500 at tt, repeated with the same figures in run S2-1M) are recorded in the Wakel Bitcell Monte Carlo page, and the condition with the worst sample of each figure is given in the following table.

| Figure | Condition | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| hold SNM | 125 C, 1.62 V | 619.8 | 15.77 | 568.2 | 660.7 |
| read SNM | 125 C, 1.62 V | 287.9 | 23.63 | 191.2 | 366.1 |
| write trip | 125 C, 1.62 V | 597.1 | 48.09 | 424.7 | 751.8 |
| DRV | 125 C | 186.8 | 28.48 | 125.4 | 271.1 |

In run S1-2X, mismatch seed 1 of the hold bench at tt, 27 C and 1.8 V gives SNMH = 708.7 mV and SNML = 740.4 mV in each of two runs, so one sample is one cell with unequal lobes (design review DR-8).

### 1.9 Second Methods

Each kind of figure that the sign-off does not re-simulate is compared once with a second method by `make crosscheck`, and the results of run S1-2X are given in the following table.

| Figure | Second method | Limit | Result |
|---|---|---|---|
| hold and read SNM | Seevinck's rotated-source circuit at tt, 27 C, 1.8 V | 2 mV | within 0.01 mV for both lobes of the hold and the read butterfly |
| write trip | DC sweep of the bit line at tt, 27 C, 1.8 V | 2 mV | 0.83 mV (730.5 mV against 731.4 mV) |
| write trip | ramp of half the rate at tt, 27 C, 1.8 V and ss, 125 C, 1.62 V | 1 mV | 0.29 mV at tt and 0.34 mV at ss, for the trip and the word-line margin |
| DRV | the same search at gmin 1e-21, at tt and each temperature | 5 mV | 0.39 mV at -40 C (39.8 mV against 39.5 mV), none at 27 C and 125 C |
| DRV | hold transient 20 mV above and below the DRV at tt, 27 C, over an interval set from the decay at -40 C | held above half, lost under 1 mV | decay under 1 mV in 14.2 s at 19.8 mV and -40 C, so a 56.7 s interval; at 95.8 mV the cell keeps 74.8 of its settled 74.8 mV, and at 55.8 mV it falls under 1 mV after 12.8 ms |

### 1.10 Faults

Five fault entries are planted in copies of the project by the sign-off, and the results of run S1-3 (run S2-R for widen_access_mismatch) are given in the following table.

| Fault | Change | Expected to fail | Result |
|---|---|---|---|
| cut_poly_diffusion | poly-to-diffusion spacing of the generator set to 0.050 um, under the 0.075 um rule | drc | caught, 64 poly.4 errors in wakel_array4x4 |
| widen_access | access width set to the pull-down width, 0.64 um, in generator and schematic | read_snm | not caught, worst read SNM 151.1 mV at sf, 125 C, 1.98 V |
| widen_access_mismatch | the same patch as widen_access | read_snm_mismatch | caught in run S2-R, least sample 64.2 mV at sf, 125 C, 1.98 V (seed 18), 53 of 80 samples under 150 mV |
| remove_tap | the tap strip at the right end of wakel_array4x4 left out | the tap-distance check | caught, substrate diffusion 9.940 um and n-well diffusion 9.511 um from a tap |
| tie_substrate_to_vgnd | the substrate tie of every tap strip joined to its VGND rail in met1 (design review DR-2) | lvs of wakel_array4x4 | caught, VGND and VNB shorted |

With the access device as wide as the pull-down (CR = 1.0), the worst read SNM falls from 237.5 mV to 151.1 mV but stays 1.1 mV above the row.
The trend study places the cell ratio at which the read row fails near 0.97 (section 1.12), so no access device as wide as the pull-down can fail it.
The fault therefore stays open as wakel_bitcell:faults:widen_access (design review DR-14), and the cell is not resized to make the fault visible.
The same patch in a second entry fails the project row read_snm_mismatch, where mismatch at the read row's least condition takes the widened cell far under the limit.

### 1.11 Tile and Tap Rule

wakel_array4x4 places four rows of four bitcells between two tap strips.
Odd rows are flipped, so that neighbouring rows share their VPWR or VGND rail, and odd columns are mirrored, so that neighbouring columns face each other with the same bit line.
Every bitcell orientation of a row-based array therefore occurs in the tile, as the following figure shows.
The word lines are carried over the tap strips in met1, so that a row decoder can meet them at the tile edge.

![wakel_array4x4 layout](wakel_array4x4.png)

The ports of wakel_array4x4 are given in the following table.
The rails of each row edge are separate pieces, which the level above joins, and VGND and VNB are distinct ports, so a tap strip that tied the substrate to VGND fails LVS (design review DR-2).

| Port | Layer | Description |
|---|---|---|
| BL0 to BL3, BLB0 to BLB3 | met2 | bit lines of the four columns, full tile height |
| WL0 to WL3 | met1 | word lines of the four rows, full tile width |
| VPWR | met1 | pull-up rails, two pieces |
| VGND | met1 | pull-down rails, three pieces |
| VPB | met2 | n-well ties, one strap in each tap strip |
| VNB | met2 | substrate ties, one strap in each tap strip |

Tap strips are placed before every group of four columns and after the last column, so the strip pitch is 4 x 2.44 + 0.84 = 10.60 um and the strips take 8.6 % of an array's width.
The library's tap rule is derived from that pitch: no point of a bitcell's diffusion may lie farther than half the pitch, 5.30 um, from a tap of its own well.
For the pull-ups the tap must be an n-tap in the same n-well, and for the pull-down and access devices a p-tap in the substrate.
The project's own check (checks/tap_distance.py) holds every built layout that contains bitcells to this rule by the Euclidean distance, to within 1 nm, because a missing strip leaves the wells joined through their neighbours where neither extraction nor LVS can see it.
The kit's latch-up distance of 15 um (LU.2 and LU.3) is judged by Magic in the sign-off and is not checked again.
A lone row cell holds no tap and is tapped by the block that places it.

The greatest distances in wakel_array4x4 are given in the following table (run S1-3C).

| Well | Greatest distance (um) | Worst point (um) | Rule (um) |
|---|---|---|---|
| n-well | 4.631 | (5.155, 1.470) | 5.30 |
| substrate | 5.060 | (5.585, 0.875) | 5.30 |

The worst substrate point is the bit-line diffusion at the middle column boundary, 0.135 um from it, against the p-tap of 0.21 um width in the middle of the strip, so 5.30 - 0.135 - 0.105 = 5.06 um.

### 1.12 Trends

The trends of the reference paper (Implementation of SRAM Association to Enhance Leakage Current, section 4.3) are reproduced on extracted variants of the cell at tt, 27 C and 1.8 V by `make trends`, and recorded in the Wakel Bitcell Sizing Trends (run S1-3T).
Each variant changes one device of the drawn cell, the pull-down for CR and the pull-up width for PR.
The directions are given in the following table, with CR = (W/L of the pull-down) / (W/L of the access device) and PR = (W/L of the pull-up) / (W/L of the access device).

| Figure | Ratio | Paper, 90 nm | Project |
|---|---|---|---|
| hold SNM | CR 0.8 to 1.6 | rises | neither, 720.0 to 700.8 mV, falling above CR 1.0 |
| read SNM | CR 0.8 to 1.4 | rises | rises, 262.7 to 334.8 mV |
| read SNM | PR 1.7 to 2.9 | rises | rises, 377.7 to 391.8 mV |
| write trip | CR 1.0 to 2.2 | falls | falls, 767.0 to 696.4 mV |
| write trip | PR 2.0 to 2.9 | rises | falls, 547.3 to 442.1 mV |

The paper's write trend against PR fits only the inverse of the project's PR definition, the access device over the pull-up, while its read trend fits the project's definition.
The project's margins are 2.5 to 9 times the paper's, so only the directions compare.
At CR = 1.0 the read SNM at tt, 27 C and 1.8 V is 283.4 mV with a narrower pull-down and 262.3 mV with the access device widened to the pull-down's width, the widen_access cell.
At sf and 125 C the read SNM falls under the row's 150 mV between CR 0.79 and CR 1.00, near CR 0.97, while the widen_access cell keeps 151.1 mV at 1.98 V.

## 2. Column Periphery

### 2.1 Design

The column periphery of one data bit is a stack of four cells under its columns, drawn by the column family's generator (layout/wakel_column.tcl).
Every cell is a whole number of column pitches wide, the pitch being the bitcell's width of 2.44 um, which the generator reads from the built bitcell.
The bit lines continue in straight met2 from the array into the periphery at the bitcell's own x positions, 0.26 and 2.18 um in an upright column and mirrored in odd columns.

From the array down, the stack holds a wakel_precharge under each column, the column mux, the sense amplifier and the write driver.
wakel_periphery stacks them under two columns with wakel_column_mux2, and wakel_periphery4 under four columns with wakel_column_mux4.
The sense amplifier and the write driver are two pitches wide, so under four columns their rails and control lines are carried on across the other two pitches.
The stack is shown in the following figure, drawn by `make pictures` from the built GDS.

![wakel_periphery layout](wakel_periphery.png)

Every periphery cell carries its own taps.
Its substrate taps are tied to VGND and its n-well taps to VPWR, because the periphery runs on the true ground, which is the substrate.
The periphery therefore has no VPB or VNB port, unlike the bitcell, whose VGND becomes the footer's virtual ground (design review DR-2).
The rails run in met1 along the cell edges and are 0.30 um wide in each cell, with their mcons 0.18 um from the edge, so that two cells that share a rail keep the mcon spacing between their own mcons.
The cells are flipped in the stack so that neighbours share rails: the precharge has VPWR at its lower edge, the mux VGND below and VPWR above, the sense amplifier is flipped over the write driver, and the write driver has VGND at the bottom.
In a stack the rails come in two pieces each, which the level above joins.

The control inputs PCHB, SAE and WE are met1 lines across the full cell width, and each column's select SEL is a met3 line across the full width, one track a column, so that the data bits of a tile join by abutment.
The data lines DL and DLB run in met2 at 1.22 and 3.66 um from the mux through the sense amplifier into the write driver.
DIN and DOUT leave in met2 at the bottom edge, and DOUT is carried down through a track that the write driver leaves free at 2.44 um.
The data-line precharge of the sense amplifier reaches the bit-line precharge's PCHB through a met2 strap at 1.70 um.

### 2.2 Operation

Before each access PCHB is low, and every bit line and both data lines are precharged to VDD and equalised.
For a read, PCHB rises, the column's SEL rises and the word line turns the cell on.
The pfet of the column's transmission gate passes the bit-line differential to the data lines, because both lines sit near VDD, where an nfet with its gate at VDD has less gate drive than its threshold.
While SAE is low the isolation pfets let the latch nodes follow the data lines.
When SAE rises they cut the latch off from the data lines, the tail nfet fires the latch, and the output inverter drives DOUT to the full supply (DOUT high when BL is above BLB).

For a write, WE rises with DIN, and the write driver pulls DL (DIN low) or DLB (DIN high) to ground through two series nfets.
The nfet of the selected transmission gate passes the 0 V level to the bit line, where a pfet would stop a threshold above ground.
Each column makes the complement of its own select with an inverter in the gap between its bit lines, so the mux takes one select a column.

A write leaves one data line at 0 V.
The sense amplifier therefore holds its own precharge and equaliser of DL and DLB on PCHB, so the precharge after every write restores both data lines to VDD together with the bit lines.
The charge sharing of design review DR-15, where a data line left at 0 V pulls down the next bit line that the mux selects, cannot occur while the next column's SEL rises after PCHB has returned the data lines to VDD.
The bit-line benches of the extracted columns hold this in the rows sense_input_swing and sense_input_swing4 (section 2.9).

### 2.3 Cell Sizes

The sizes of the periphery cells and the columns are given in the following table, from run S2-2.
The area is the bounding box of all drawn layers, and the wiring capacitance is Magic's extraction, C-only for the periphery cells and with wire resistance for the columns.

| Cell | Width (um) | Height (um) | Area (um^2) | Devices | Wiring (fF) |
|---|---|---|---|---|---|
| wakel_precharge | 2.44 | 2.275 | 5.551 | 3 | 2.22 |
| wakel_column_mux2 | 4.88 | 3.77 | 18.398 | 12 | 10.42 |
| wakel_column_mux4 | 9.76 | 3.77 | 36.795 | 24 | 22.59 |
| wakel_sense_amp | 4.88 | 4.845 | 23.644 | 14 | 9.25 |
| wakel_write_driver | 4.88 | 2.52 | 12.298 | 6 | 4.38 |
| wakel_periphery | 4.88 | 13.41 | 65.441 | 38 | 29.44 |
| wakel_periphery4 | 9.76 | 13.41 | 130.88 | 56 | 47.19 |
| wakel_column16 | 6.56 | 52.61 | 345.12 | 230 | 166.10 |
| wakel_column16_mux4 | 11.44 | 52.61 | 601.86 | 440 | 272.36 |

The stretch row periphery_height allows 12 um for wakel_periphery, and the drawn stack is 13.41 um high, so the row is missed by 1.41 um.
The sense amplifier, with its latch, isolation devices and data-line precharge stacked in 4.845 um, is the tallest part.

### 2.4 Ports

The ports of the periphery cells are given in the following table.
Ports are listed in the schematics' order, and every port is labelled on its metal in the cell's top cell.

| Cell | Port | Layer | Description |
|---|---|---|---|
| wakel_precharge | BL, BLB | met2 | bit lines, full cell height |
| wakel_precharge | PCHB | met1 | precharge and equalise, active low |
| wakel_precharge | VPWR | met1 | supply rail at the lower edge |
| wakel_column_mux2, wakel_column_mux4 | BL0, BLB0 to BL3, BLB3 | met2 | bit lines of the two or four columns, entering at the upper edge |
| wakel_column_mux2, wakel_column_mux4 | SEL0 to SEL3 | met3 | column selects, active high, full cell width |
| wakel_column_mux2, wakel_column_mux4 | DL, DLB | met2 | data lines, full cell height |
| wakel_write_driver | DIN | met2 | write data, at the lower edge |
| wakel_write_driver | WE | met1 | write enable, active high |
| wakel_write_driver | DL, DLB | met2 | data lines, full cell height |
| wakel_sense_amp | DL, DLB | met2 | data lines, full cell height |
| wakel_sense_amp | SAE | met1 | sense enable, active high |
| wakel_sense_amp | PCHB | met1 | data-line precharge, active low |
| wakel_sense_amp | DOUT | met2 | read data, full cell height |
| wakel_periphery, wakel_periphery4 | BL0, BLB0 to BL3, BLB3 | met2 | bit lines, at the upper edge |
| wakel_periphery, wakel_periphery4 | PCHB, SEL0 to SEL3, SAE, WE | met1, met3 | controls as in the cells above |
| wakel_periphery, wakel_periphery4 | DIN, DOUT | met2 | data in and out, at the lower edge |
| every cell | VPWR, VGND | met1 | rails along the cell edges, VGND tied to the substrate taps and VPWR to the n-well taps |

The sense amplifier also names its latch nodes SA and SAB in its top cell, without making them ports, because the sense bench reads them.

### 2.5 Devices

The devices of the periphery cells are given in the following table.
Every nfet is a sky130_fd_pr__nfet_01v8 with its body on VGND, and every pfet a sky130_fd_pr__pfet_01v8 with its body on VPWR.

| Cell | Device | Type | W (um) | L (um) | Drain, gate, source |
|---|---|---|---|---|---|
| wakel_precharge | MPBL, MPBLB | pfet | 0.84 | 0.15 | BL or BLB, PCHB, VPWR |
| wakel_precharge | MPEQ | pfet | 0.84 | 0.15 | BL, PCHB, BLB |
| wakel_column_mux2, 4 (each column c) | MNBLc, MNBLBc | nfet | 0.42 | 0.15 | BLc or BLBc, SELc, DL or DLB |
| wakel_column_mux2, 4 (each column c) | MPBLc, MPBLBc | pfet | 0.42 | 0.15 | BLc or BLBc, SELBc, DL or DLB |
| wakel_column_mux2, 4 (each column c) | MNSELc, MPSELc | nfet, pfet | 0.42 | 0.15 | SELBc, SELc, VGND or VPWR |
| wakel_write_driver | MPINV, MNINV | pfet, nfet | 0.84, 0.42 | 0.15 | DINB, DIN, VPWR or VGND |
| wakel_write_driver | MNWE0, MNDATA0 | nfet | 0.84 | 0.15 | DL, WE, X1 and X1, DINB, VGND |
| wakel_write_driver | MNWE1, MNDATA1 | nfet | 0.84 | 0.15 | DLB, WE, X2 and X2, DIN, VGND |
| wakel_sense_amp | MPCH1, MPCH2 | pfet | 0.42 | 0.15 | DL or DLB, PCHB, VPWR |
| wakel_sense_amp | MEQ | pfet | 0.42 | 0.15 | DLB, PCHB, DL |
| wakel_sense_amp | MISO1, MISO2 | pfet | 0.84 | 0.15 | SA or SAB, SAE, DL or DLB |
| wakel_sense_amp | MPL1, MPL2 | pfet | 0.42 | 0.30 | SA or SAB, SAB or SA, VPWR |
| wakel_sense_amp | MNL1, MNL2 | nfet | 0.84 | 0.30 | SA or SAB, SAB or SA, TAIL |
| wakel_sense_amp | MTAIL | nfet | 0.84 | 0.15 | TAIL, SAE, VGND |
| wakel_sense_amp | MPO, MNO | pfet, nfet | 0.84, 0.42 | 0.15 | DOUT, SAB, VPWR or VGND |
| wakel_sense_amp | MPOB, MNOB | pfet, nfet | 0.84, 0.42 | 0.15 | DOUTB, SA, VPWR or VGND |

The latch devices are drawn mirror-symmetric about the cell's centre line, and the two latch nfets share the TAIL diffusion.
The inverter MPOB and MNOB drives no port, and it loads SA as the output inverter loads SAB.

### 2.6 Sense Amplifier

The sense bench (benches/sense.tcl with benches/sense_cap.sp and benches/sense.sp) runs on the extracted wakel_sense_amp and the extracted wakel_periphery at each corner and mismatch sample.
It first measures the data-line capacitance of the periphery, by the charge that a 150 mV step draws into DL or DLB with every select, SAE and WE low, less the same charge into the lone amplifier, so that the amplifier's own input is not counted twice.
Each input of the amplifier is then loaded with that capacitance, precharged through the cell's own precharge, and driven through a switch of the bench to the column's common mode, VDD less 75 mV, plus or minus half the differential.
The switches open 200 ps before SAE rises at 2.4 ns, and the outputs are read 1.5 ns later.
A decision counts only when the latch has resolved to full swing with DOUT at the matching rail, and a run in which the latch does not resolve is an error of the bench.
The figure errors counts wrong decisions at +150 mV and -150 mV.
The input offset is found on the same sample, in the same ngspice run, by 10 bisection steps over plus and minus 160 mV, and it is positive when DL must lie above DLB for DOUT to go high.

The results of run S2-1 are given in the following table.

| Row | Conditions | Errors | Offset (mV) | DL, DLB capacitance (fF) |
|---|---|---|---|---|
| sense_150mv | tt, 27 C, 1.8 V, 40 mismatch samples | 0 in every sample | -26.9 to 55.9, mean 6.9, sigma 19.3 | 4.84 to 4.86, 4.44 to 4.46 |
| sense_150mv_corners | the five corners of the specification, without mismatch | 0 at every corner | 5.6 (sf) to 7.8 (tt, ff) | 4.68 (ff) to 5.11 (fs), 4.27 to 4.70 |

The worst sample keeps 94 mV of the 150 mV differential, 4.9 times the sigma of the samples.
The offset of about 7 mV without mismatch comes from the drawn cells, which are not exactly symmetric.
In the sense amplifier the cross-coupling wires run on two li rows and the TAIL wire passes over the SA side, and in the periphery DL carries 0.4 fF more than DLB.
The share of each in the 7 mV has not been measured.
The row sense_150mv_corners is the project's own, because the specification's row holds the 40 samples at the typical corner only.
`make mc` runs the same bench with 500 samples outside CI, and in run S2-1M no sample made an error, with offsets from -41.2 to 56.6 mV, a mean of 8.3 mV and a sigma of 18.36 mV (Wakel Bitcell Monte Carlo, section 6).

The offset is checked by a second method in `make crosscheck` (benches/compare_offset.tcl): on the same mismatch sample, in the same run as its bisection, the amplifier fires once a cycle while the input differential steps by 1 mV a cycle over 320 cycles, and the differential at which the decision changes must lie within 5 mV of the bisected offset.
The sample with the larger offset is compared, and it must lie more than 2.5 mV from zero, so that a swapped sign cannot agree.
In run S2-1C the two samples gave -8.75 and 11.25 mV by bisection against -11.31 and 8.68 mV by the ramp, so the compared sample agreed within 2.57 mV.
The ramp reads 2.6 to 3.1 mV lower on both samples and on the cell without mismatch (7.81 against 4.68 mV).
Each bisection trial is one cycle from the operating point, where the tail node TAIL has risen to 1.35 V before SAE, while in the ramp every decision follows one 4 ns earlier, which leaves TAIL at 1.09 V (run S2-1W, on the cell without mismatch).
A falling ramp changes at the same differential as a rising one, 4.7 mV on that cell, so the difference is the tail's starting level and not a memory of the last decision.
The offset of repeated reads is therefore about 3 mV lower than that of a first read after rest.

### 2.7 Columns

wakel_column16 is one data bit of the 16x16 tile: 16 rows of two bitcell columns between two tap strips, placed by the tile generator (layout/wakel_tile.tcl) over wakel_periphery.
wakel_column16_mux4 is one data bit of the 64x4 tile, with four bitcell columns over wakel_periphery4.
The rows are flipped and the columns mirrored as in wakel_array4x4, and the array's bottom row abuts the precharge, so the bit lines run in straight met2 from row 15 into the mux.
Row 0 is the row next to the periphery and row 15 the far row, and column 0 is the leftmost bitcell column.
The precharge's gate contact takes its longer poly overlap along the row, so that its gate bar ends 0.12 um under the cell's top edge and keeps the poly spacing to the pull-down gates of the bottom row.
The schematics (xschem/wakel_column16.sch and xschem/wakel_column16_mux4.sch) place the periphery's parts directly rather than the stack's symbol, so that DL and DLB are nets of the column itself.

The rails are joined in metal inside each column, because an extraction with wire resistance turns rails that are joined only by their labels into resistors of many kilohms.
Under each tap strip, where no periphery cell stands, the periphery's met1 rails are carried out to the cell edge and joined by two met2 straps, one for VGND, which runs on up into the strip's substrate strap, and one for VPWR.
Over the array a met3 strap above column 0 gathers every VPWR rail through a via stack at each rail and runs down over the precharge to the periphery's upper VPWR rail, and a met3 strap above the last column gathers every pull-down rail into VGNDV.
After this the extracted resistance from VGND to any source of the periphery is at most 307 ohm, against 16 kohm with the rails joined by label (run S2-2W).
The array's substrate is the periphery's, whose taps tie it to VGND, so the bitcells' VNB is part of VGND, while their pull-down rails stay apart on VGNDV, the later virtual ground (design review DR-2).

The ports of both columns are given in the following table, in the order of the schematics.

| Port | Layer | Description |
|---|---|---|
| WL0 to WL15 | met1 | word lines, labelled at the left edge |
| PCHB | met1 | precharge of the bit lines and data lines, active low |
| SEL0, SEL1 (SEL0 to SEL3) | met3 | column selects, active high |
| SAE | met1 | sense enable, active high |
| WE | met1 | write enable, active high |
| DIN, DOUT | met2 | write data and read data, at the bottom edge |
| VPWR | met1, met3 | supply of the array and the periphery |
| VGND | met1, met2 | true ground of the periphery and the substrate |
| VGNDV | met1, met3 | pull-down rails of the bitcells |
| VPB | met2 | n-well of the bitcells |

Every net that a column bench probes or sets is labelled in the column's top cell with its schematic name, without being a port, because under a layout fault the sign-off reaches only top-cell labels (design review DR-18).
These are the bit lines BL0, BLB0 and onwards, the data lines DL and DLB, and the storage nodes of every cell, Q<row>_<column> and QB<row>_<column>.
checks/probe_labels.tcl holds every net that the benches name against the labels of the built layout in `make test`.

### 2.8 Column Benches

The column benches run on the extracted columns with wire resistance, through benches/column.tcl, which writes the deck from a template (benches/bitline.sp or benches/colwrite.sp), sets the starting state of every cell, runs ngspice with the KLU solver and reduces the traces.
The bench drives PCHB, the selects, the far word line, WE and DIN from ideal sources, holds the other word lines and SAE low, and ties VGND and VGNDV to ground.
Every access follows the same timing: PCHB and the column's select rise, the word line (and WE in a write) rises 100 ps later with a 50 ps edge and stays high for 2 ns, and 100 ps after it falls PCHB, the select and WE fall for a precharge of 1 ns.
The 1 ns precharge is the planned precharge of the tile's control.
Every cell holds its planned data before the first access and after the last, and a cell that is not written and changes voids the run.

The bit-line bench reads the far row of one column after a write of opposite data in another column, in four accesses: a write of 1 into column b, a read of column a (which holds 0), a write of 0 into column a, and a read of column b (which holds 1).
Column a is column 0 and column b is column 1 in wakel_column16 and column 3 in wakel_column16_mux4, so every read follows a write that left the opposite data line at ground (design review DR-15).
The other 15 rows of a read column hold the opposite of the far cell, so that their access devices leak against the read.
For each read it prints swing_mv, the bit-line differential in the sense of the data 1.5 ns after the word line's 50 % point, sa_swing_mv, the differential of DL and DLB at the same time, and t150_ps, the time from the word line's 50 % point to 150 mV on the bit lines.
It also prints recovery_mv, the largest shortfall from VDD of any bit line or data line at the end of a precharge.

The column write bench writes 1 and then 0 into the far cell of column 0, with WE and the word line rising together, and times each write from the word line's 50 % point to Q crossing QB (write_ps).
The far cells of the other columns are half-selected in both writes, and half_select_errors counts those that hold other data after a write than before.
min_pulse_ps, for each polarity, is the shortest word-line pulse that writes the cell from the opposite state, found by 7 bisection steps between 0 and 2 ns, each trial a write of its own from the operating point.
A trial counts as written only when Q minus QB has reached half the supply in the written sense 400 ps after WE falls.
A write that does not flip the cell within its 2 ns pulse prints 2000 ps, a lower bound, and says so.

The bit-line bench takes time steps of at most 10 ps, which move t150 by 0.35 % against 5 ps, where 20 ps would move it by up to 1.4 %.
The write bench takes steps of at most 20 ps, which move no figure by more than 0.1 % against 10 ps (run S2-2W).

### 2.9 Sign-off Figures

The rows of the specification on the columns are given in the following table, each with its worst condition in run S2-2.

| Row | Limit | Worst | Condition | Status |
|---|---|---|---|---|
| bitline_swing | at least 150 mV | 1368.3 mV | ss | met |
| sense_input_swing | at least 150 mV | 1374.4 mV | ss | met |
| bitline4_swing | at least 150 mV | 1534.4 mV | ss | met |
| sense_input_swing4 | at least 150 mV | 1519.2 mV | ss | met |
| column_write | at most 1500 ps | 937.51 ps | fs | met |
| column_write4 | at most 1500 ps | 958.28 ps | fs | met |
| half_select | at most 0 | 0 | every corner | met |
| half_select4 | at most 0 | 0 | every corner | met |
| bitline_swing_all (stretch) | at least 150 mV | 1340.3 mV | sf | met |

The figures of wakel_column16 at each corner are given in the following table, the lower and the higher of its two reads and its two writes.

| Corner | t150 (ps) | Swing (mV) | Data lines (mV) | Recovery (mV) | Write (ps) | Shortest pulse (ps) |
|---|---|---|---|---|---|---|
| tt | 33.8, 46.6 | 1542.4, 1787.8 | 1550.0, 1785.1 | 2.8 | 423.0, 489.2 | 453.1, 515.6 |
| ss | 58.2, 83.7 | 1368.3, 1590.4 | 1374.4, 1579.3 | 13.2 | 811.1, 927.8 | 843.8, 953.1 |
| ff | 22.3, 30.2 | 1700.4, 1964.2 | 1707.2, 1963.4 | 0.8 | 263.6, 308.0 | 281.3, 328.1 |
| sf | 32.5, 44.0 | 1340.3, 1615.6 | 1339.5, 1614.6 | 19.1 | 346.3, 404.9 | 375.0, 437.5 |
| fs | 56.3, 82.8 | 1414.6, 1582.2 | 1421.7, 1574.2 | 3.0 | 825.6, 937.5 | 843.8, 953.1 |

wakel_column16_mux4 is read at ss only, where its rows hold, and there its t150 is 47.6 and 59.3 ps, its swing 1534.4 and 1560.3 mV, its data lines 1519.2 and 1549.1 mV and its recovery 24.9 mV.
Its writes at each corner are given in the following table.

| Corner | Write (ps) | Shortest pulse (ps) |
|---|---|---|
| tt | 437.2, 497.4 | 468.8, 515.6 |
| ss | 837.5, 941.2 | 859.4, 968.8 |
| ff | 272.0, 313.2 | 296.9, 328.1 |
| sf | 358.7, 409.4 | 390.6, 437.5 |
| fs | 852.6, 958.3 | 875.0, 984.4 |

The bit lines are close to the rails 1.5 ns after the word line, so the swing rows hold with a wide margin, and t150 is the figure that the control's sense delay must cover.
The first read, of column 0, is the slower at every corner.
It differs from the second in its column, its bit line and its data, and which of these makes the difference has not been measured.
After the 1 ns precharge every bit line and data line lies within 25 mV of VDD.

At the crossing corners of run S2-2K (ss at -40 C with the kit's resistors and capacitors low, and ff at 125 C and 1.62 V with them high) every row of wakel_column16 is met, with a least swing of 1352.4 mV, a least data-line swing of 1350.9 mV and a greatest write time of 658.87 ps (Wakel Crossing Corners, section 3).
The extracted column holds no resistor or capacitor device of the kit, so each figure there equals that of the locked corner at the same temperature and supply.
The data-line swing at ss and -40 C lies 23.5 mV under the least of run S2-2, which holds ss at 125 C only.

The write is slowest at ss and fs, where the slow nfets of the driver, the mux and the access device must overpower the pull-up, and the write of 0 takes 44 to 117 ps longer than the write of 1.
The write driver pulls only one data line to ground, while the other data line and its bit line float at the precharge level, so the cell being written also discharges that side through its own access device until it flips.
The shortest pulse that writes lies 15 to 33 ps above the write time, within two steps of its search, and it is greatest at fs with the 4:1 mux, 984.4 ps.
It sets the control's write window in stage 3.

### 2.10 Second Method

The bit-line bench is checked by a hand calculation in `make crosscheck` (benches/compare_bitline.tcl), as Wakel Architecture, section 6, asks.
On the header and the extracted wakel_column16 of the same run at ss, a deck (benches/bitline_cap.sp) measures the capacitance of BL0 and of DL by the charge that a 150 mV step draws with every word line low and SEL0 high, and the read current of the far cell with both lines at VDD less 75 mV and its word line high.
Because the selected mux joins DL to the bit line during a read, the time to 150 mV is taken as I t / C with both capacitances, and it must lie within 25 % of the bench's t150.

In run S2-2X the bit line carries 19.72 fF and the data line 13.36 fF, the read current is 64.0 uA, and I t / C gives 77.54 ps against 83.66 ps in the bench, a ratio of 1.079.

### 2.11 Faults

Two faults are planted in copies of the project by the column sign-off, and the results of run S2-2 are given in the following table.

| Fault | Change | Expected to fail | Result |
|---|---|---|---|
| short_bitline_precharge | a via from the BL met2 line of wakel_precharge down to its VPWR rail | lvs | caught: BL and VPWR shorted in wakel_precharge, and the bit lines shorted to VPWR in both stacks and both columns |
| halve_write_driver_column | the write driver's series nfets halved from 0.84 to 0.42 um, in generator and schematic alike | spec:column_write | caught: no write within the 2 ns pulse at ss and fs, so write_ps prints its lower bound of 2000 ps |

With the halved driver the writes take 1131.9 and 1362.0 ps at tt, 615.5 and 766.7 ps at ff and 702.9 and 961.5 ps at sf, all under the row's 1500 ps.
At ss and fs the halved driver no longer overpowers the pull-up through the mux at all, so the fault is caught there, and at those corners the full driver has less than a factor of two of strength to spare.

## 3. Tile

### 3.1 Core

wakel_core16x16 is the tile's array: 16 rows of 16 bitcells with five tap strips, one before every fourth column and one after the last, placed by the tile generator (layout/wakel_tile.tcl) with the rows flipped and the columns mirrored as in wakel_array4x4.
It is 43.24 um wide and 39.20 um high (1695 um^2) and holds 1536 devices, and it is the one array that the decoder bench, the footer and the tile benches load.
The word lines run in met1 across the whole width and are labelled at the left edge, where the decoder abuts, and the bit lines run in met2 from the top row to the bottom edge, where the column stacks abut.

The rails are joined in metal, because the core is extracted with wire resistance.
A met3 strap over column 0 (x 1.28 to 1.88 um) gathers every VPWR rail through a via stack at each odd row edge.
A met3 strap over the last column and the last tap strip (x 41.36 to 43.24 um, full height) gathers every pull-down rail through a via stack at each even row edge into VGNDV, and reaches the right edge, where the footer meets it.
The tap strips tie only the n-well and the substrate, so VGNDV, VPWR, VPB and VNB are four distinct ports (design review DR-2).
Every storage node is labelled in the top cell as q<row>_<column> and qb<row>_<column>, so that the benches can set and check each cell.
In run S3-1C the core passes drc, lvs (1536 devices, 52 ports), extraction with wire resistance and lef, and the tap check finds no point farther from a tap than 4.631 um in the n-well and 5.060 um in the substrate, against the rule of 5.30 um.

The ports of wakel_core16x16 are given in the following table, in the order of its schematic.

| Port | Layer | Description |
|---|---|---|
| BL0, BLB0 to BL15, BLB15 | met2 | bit lines, reaching the bottom edge |
| WL0 to WL15 | met1 | word lines, labelled at the left edge |
| VPWR | met1, met3 | supply of the pull-ups |
| VGNDV | met1, met3 | pull-down rails, the later virtual ground, on the strap at the right edge |
| VPB | met2 | n-well, on the strap of each tap strip |
| VNB | met2 | substrate, on the strap of each tap strip |

### 3.2 Row Decoder

wakel_row_decoder is drawn by the row family's generator (layout/wakel_row.tcl), flat, and its schematic is written from the generator's own tables by xschem/wakel_row_decoder_sch.tcl.
Four inverters give the complements of ADDR1 to ADDR4.
Four NOR2 gates predecode ADDR[4:3] into the lines PB0 to PB3, and four NOR2 gates predecode ADDR[2:1], each followed by an AND with WLEN, into PA0 to PA3, so only the first group is gated by the word-line enable.
Row r is driven by a NAND2 of PA(r mod 4) and PB(r div 4) into an inverter of six fingers, so WLr rises when WLEN is high and ADDR[4:1] equals r, with ADDR1 the least significant bit.

Each output stage is one row pitch (2.45 um) high and the stages are stacked like the core's rows, row 0 upright and odd rows flipped, so the decoder abuts the core row by row.
The predecoder, six rows of 2.235 um, sits under row 0 and is 13.41 um high, the height of the column periphery stack beside it, so the decoder is 5.80 um wide and 52.61 um high (305.14 um^2) with 328 devices.
At the right edge only the word lines, at the bitcell's word-line band, the VPWR rails at odd row edges and the n-well reach the core, while the decoder's ground rails and every other met1 shape stop 0.14 um short, so the decoder never touches the core's VGNDV rails.
The decoder has its own taps, with its n-well tied to VPWR and its substrate to VGND, and its rails are joined by two met2 straps.
In run S3-1C it passes drc, lvs, extraction with wire resistance and lef, and the tap check finds 5.171 um in the n-well and 5.164 um in the substrate.

The device sizes are given in the following table, every length being 0.15 um.

| Part | nfet W (um) | pfet W (um) |
|---|---|---|
| output stage NAND2 | 0.64, in series | 0.745 |
| output stage inverter | 6 x 0.49 | 6 x 0.97 |
| predecoder gates | 0.52 | 0.65 |
| PA drivers | 2 x 0.52 | 2 x 0.65 |

A word line carries 32 access gates and 14.0 fF of wiring, 25.9 fF in all in the bench's starting state (section 3.4).
The pull-up is the weaker side at ss, so the n-well steps down under the inverter to give each pfet finger 0.97 um.
With six fingers the stage's NAND2 limits the rise, because it must swing the inverter's 8.76 um of gate.

The ports of wakel_row_decoder are given in the following table.

| Port | Layer | Description |
|---|---|---|
| ADDR1 to ADDR4 | met2 | row address, ADDR1 the least significant bit, at the bottom edge |
| WLEN | met2 | word-line enable, active high, at the bottom edge |
| WL0 to WL15 | met1 | word lines, at the right edge |
| VPWR | met2 | supply |
| VGND | met2 | ground and substrate |

### 3.3 Decoder Bench

The decoder bench (benches/decoder.tcl with benches/decoder.sp) runs the extracted decoder on the extracted core, both with wire resistance, with every word line loaded by its own row, the bit lines at the supply and the cells holding a checkerboard from their starting state.
The addresses count up from 0 to 15, one a cycle of 2.4 ns: the address changes at the start of the cycle, WLEN rises 400 ps later and stays high for 1.2 ns, and the word line has 800 ps to fall before the next address.
The inputs come from ideal sources with 50 ps edges, because the control joins in a later part.
The far end of each word line is the gate of the access device on BL15, at the core's right edge, which the bench finds in the extracted netlist.

An address counts as an error when any other word line, at either end, stands above 10 % of the supply at any time in its cycle, or when its own far end stays under 90 %.
The bench prints errors, delay_ps and delay_fall_ps (WLEN at 50 % to the far end at 50 %, rising and falling, the greatest over the addresses) and rise_ps and fall_ps (10 to 90 % at the far end, the greatest).
Every cell must hold its data at the start and at the end, or the run is void.
The run stops as soon as two word lines stand above 10 % together, which is an error in any cycle, and then prints the errors up to that point as a lower bound.

The core's extracted coupling capacitors tie every cell to the rails and the bit lines, which makes the solver's factorisation about seven times slower than with the same capacitance to ground.
The bench therefore splits every coupling capacitor of the core that does not join two word lines into one to ground at each end, because the core's other nets stay nearly still in this bench.
In run S3-1W, at tt with 20 ps steps, this moved the delays by at most 0.29 % and the edges by at most 0.88 % against the whole extracted netlist, and it cut a run from 899 s to 240 s on one core of a machine shared with other runs.
The edges are read on a parabola through the points around each crossing, and the largest time step is 15 ps, which moves no figure by more than 0.53 % against 10 ps, where 20 ps moves the fall time by 1.13 % (run S3-1W).

The figures of the decoder bench at every corner in run S3-1C are given in the following table.
The row decoder is met at every corner.

| Corner | Errors | Delay, rising (ps) | Delay, falling (ps) | Rise (ps) | Fall (ps) |
|---|---|---|---|---|---|
| tt | 0 | 475.53 | 419.00 | 129.23 | 109.02 |
| ss | 0 | 722.67 | 575.71 | 181.84 | 151.94 |
| ff | 0 | 327.22 | 309.64 | 101.93 | 85.54 |
| sf | 0 | 808.24 | 563.38 | 169.13 | 124.18 |
| fs | 0 | 578.46 | 490.62 | 162.04 | 139.61 |

Among the five corners of the table, the delay from WLEN is greatest at sf, -40 C and 1.62 V, which fits the slow nfets that pull the NAND gates down on the rising path.
The word line reaches 90 % about 880 ps after WLEN there, inside the bench's 1.2 ns enable.
The crossing corners are not run, and the decoder is slower at ss, -40 C and 1.62 V (delay 939.65 ps and rise 172.51 ps in run S3-2D, so 90 % about 1.03 ns after WLEN), so 880 ps is no bound for the control's WLEN.

### 3.4 Second Method

The word line behind its driver is checked by `make crosscheck` (benches/compare_decoder.tcl) at tt, on the last row.
A DC sweep of the lone driver's extracted devices gives its resistance over the half swing, the mean of the voltage across the conducting device over its current between the rail and half the supply.
The line's capacitance in the core, gates included, comes from the charge that it takes over a slow ramp in the bench's starting state.
The gates' share of that charge is placed at the access devices' gate nodes, the extracted resistors and wiring capacitance of the line are kept, and the driver's own load is taken as its gate capacitance W L eox / tox with gamma = 1.
The Elmore constant of the far end, times ln 2, is compared with the far end's 50 % delay after an ideal step at the driver's input, in a second simulation of the same devices on the extracted core, for the rising and the falling edge separately, and the two must agree within 30 %.

The results of run S3-1X are given in the following table.

| Quantity | Value |
|---|---|
| driver resistance, pulling up / down | 1390.0 / 1092.9 ohm |
| word line in the core, gates included | 25.94 fF, of which 13.98 fF wiring |
| driver's own load, gamma W L eox / tox | 10.79 fF |
| rising far end after a step / by Elmore | 34.78 / 35.69 ps, ratio 0.975 |
| falling far end after a step / by Elmore | 28.75 / 28.13 ps, ratio 1.022 |

The rising and falling delays differ by only about a quarter, so a swapped edge would pass the 30 % agreement, which tests/misses lists.

The bench's delays are not compared with this, because the driver's input in the decoder is the stage's NAND2, whose slow edge into the inverter's 8.76 um of gate dominates the delay from the driver's input to the far end.
The decoder's whole path from WLEN has no second method yet, and that is an open item, which the locked list of open items has no key for.

### 3.5 Faults

One fault is planted in a copy of the project by the array sign-off, and its result in run S3-1C is given in the following table.

| Fault | Change | Expected to fail | Result |
|---|---|---|---|
| decoder_row_alias | the NAND2 of row 5 takes PA0, the line of row 4, in place of PA1, in generator and schematic alike, so DRC and LVS still pass | spec:decoder | caught at every corner: address 4 raises WL4 and WL5 together, and the bench stops between 10.51 and 10.83 ns with errors = 1 as a lower bound |

### 3.6 Footer

wakel_footer is the core's data-retention gated ground, as in the reference paper's data-retention gated-ground scheme (Implementation of SRAM Association to Enhance Leakage Current, section 2.5 and the conclusion).
A footer nfet joins VGNDV to VGND while STBY is low, and a diode-connected clamp nfet, gate and drain on VGNDV, holds VGNDV above VGND once the footer is off.
The footer's gate is driven from STBY by an inverter inside the cell, so the cell needs only STBY from the control.
It is drawn by the row family's generator (layout/wakel_row.tcl), and its schematic is xschem/wakel_footer.sch.

The cell is 2.31 um wide and 39.20 um high (90.55 um^2), the core's height, and abuts the core's right edge with the same bottom and top.
It meets the core's VGNDV strap with a met3 strip over its full height at the shared edge, and every other layer stays far enough from that edge to clear the core's rails, word lines and n-well, which reach it.
The width is set by the gate driver's n-well, which must stand 1.27 um from the core's wells.
Five rows of p-taps tie the substrate to VGND and one n-tap ties the driver's n-well to VPWR.
The footer's 48 fingers fill three segments between the p-tap rows, and the top 4.9 um of the cell is empty.
In run S3-2H it passes drc, lvs (4 devices after the fingers merge, 4 ports), extraction with wire resistance (51 devices) and lef, and placed beside the core in a scratch cell it shows no error in Magic's full rules or the kit's KLayout deck, while the same pair with the footer moved 0.2 um into the core fails both.
The tap check finds no point farther from a tap than 5.188 um in the n-well and 3.855 um in the substrate, against the rule of 5.30 um.

The devices are given in the following table, every length being 0.15 um.

| Device | Type | W (um) | Drain / gate / source |
|---|---|---|---|
| footer | nfet_01v8 | 60 (48 x 1.25) | VGNDV / GATE / VGND |
| clamp | nfet_01v8 | 0.42 | VGNDV / VGNDV / VGND |
| gate driver, pull-up | pfet_01v8_hvt | 4.9 | GATE / STBY / VPWR |
| gate driver, pull-down | nfet_01v8 | 1.0 | GATE / STBY / VGND |

The ports of wakel_footer are given in the following table.

| Port | Layer | Description |
|---|---|---|
| STBY | met2 | standby, active high, at the bottom edge |
| VGNDV | met3 | virtual ground of the core, full height at the left edge |
| VGND | met3 | ground and substrate, along the right side |
| VPWR | met2 | supply of the gate driver, at the bottom edge |

The footer's width is set in active mode.
A read of a whole row draws every cell's read current through the footer, about 1 mA at ss, 125 C, so VGNDV rises by the footer's resistance times that current, and each cell's pull-down source rises with it.
In run S3-2W, on the extracted core at ss with an ideal footer device and the bit lines held at the supply, a row's current fell from 0.987 mA to 0.960 mA with a 40 um footer (VGNDV 28 mV) and to 0.909 mA with 20 um (55 mV).
The drawn 60 um footer holds the bounce under 30 mV at ss, 27.81 mV in run S3-2R, which costs the read about 3 % of its current and a raised pull-down source of under 2 % of the supply.
A wider footer gains little at that point, and it does not change the standby current, which the clamp sets (design review DR-22).

The gate driver's pull-up is off for the whole of standby, with STBY at the supply and the driver's pull-down on, so its sub-threshold current flows from VPWR into VGND as long as standby lasts.
It is therefore a high-threshold pfet, which leaks 0.94 pA at tt, 27 C and 389 pA at fs, 125 C, against 92.98 pA and 233 nA for the core and footer together (section 3.7).
Its width is set by the wake-up time and by the kit's model bins.
The hvt model changes bin at widths of 3, 5 and 7 um, and at ff, -40 C the bin from 3 to 5 um gives less current the wider the device (0.41 mA at 3 um and 0.32 mA at 4.9 um with half the supply across it, against 0.56 mA for a standard pfet of 3 um, run S3-2HW).
A pull-up wider than 5 um would need a second n-tap under it, so it is 4.9 um, inside the bin, and the wake-up time at ff, 389.89 ps, stays under that at fs (section 3.7).

The clamp is the smallest nfet of the kit, 0.42/0.15 um, because the smaller the clamp the higher VGNDV settles and the smaller the standby current.
At fs, 125 C, where VGNDV settles highest, it still leaves 955 mV across the cells against a DRV of at most 450 mV, and the hold SNM there is 299.4 mV (section 3.7).

### 3.7 Standby Bench

The standby bench (benches/standby.tcl) holds the extracted core behind the extracted footer, both with wire resistance, at every corner.
The core stores a checkerboard, the cell of row r and column c holding 1 where r + c is even, with every bit line, VPWR and the n-well at the supply, every word line and the substrate at 0 and STBY high.
Its figures come from five runs, in the order that the following table gives.

| Run | Deck | What it gives |
|---|---|---|
| settled VGNDV | benches/standby_sweep.sp | the four cells of one checkerboard tile, cut from the extracted core with their own wiring, and the footer, on a DC sweep of VGNDV in steps of 2 mV; VGNDV settles where the cells' current into it, each sample cell counted for a quarter of the core, equals what the footer and the clamp carry away, and every sample cell must hold its data up to there |
| hold SNM in standby | benches/standby_hold.sp | the butterfly of cell 0,0 cut from the core, its pull-down sources at the settled VGNDV, reduced by benches/butterfly.tcl as the hold bench's curves are |
| core behind the footer | benches/standby.sp | a transient of the whole core and footer that starts from every node's pattern level with VGNDV at the settled value; VGNDV may move by no more than 5 mV between 1 and 2 ns, every cell is checked at 2 ns, STBY falls at 2 ns, every cell is checked again at 3.5 ns, and then row 15 is read with its bit lines held at the supply until 4.5 ns |
| operating point behind the footer | benches/standby_point.sp | the operating point of the whole core and footer with VGNDV free, from a nodeset of each net's main node at its pattern level and of VGNDV at the settled value, with every cell checked and an ammeter on every supply of the core and of the footer cell |
| core on ground | benches/standby_point.sp, the same deck | the operating point of the core alone with VGNDV on ground and the footer's sources unloaded, from a nodeset of each net's main node at its pattern level, with every cell checked |

A cell counts as lost where its |Q - QB| is under half the voltage across it (the supply less VGNDV in standby) or has the wrong sign, and a cell within 10 % of Q = QB voids the run, because that is the metastable point of the operating point and not a lost bit.
gmin's current is bounded by gmin times the supply times the count of junctions, two for each device of the core and the footer, and a bound over 1 % of the smallest current that the bench prints voids the run.
The figures are given in the following table.

| Figure | Meaning |
|---|---|
| errors | cells lost, in the transient and at both operating points |
| vgnd_mv | VGNDV at 2 ns in the transient |
| vgnd_point_mv | VGNDV at the operating point behind the footer |
| standby_pa | standby current behind the footer, every supply counted: the core's VPWR, n-well and bit lines and the footer cell's VPWR |
| driver_pa | the footer cell's VPWR alone, which feeds its gate driver |
| tied_pa | the core's VPWR, n-well and bit lines with VGNDV on ground |
| leakage_ratio | tied_pa over standby_pa |
| wakeup_ps | STBY at 50 % to VGNDV under 50 mV |
| hold_snm_standby_mv | hold SNM of cell 0,0 across the supply less the settled VGNDV |
| bounce_mv | the highest VGNDV while row 15 is read |
| drift_mv | the move of VGNDV between 1 and 2 ns |
| gmin_share_pct | the bound of gmin's current over the smaller of standby_pa and tied_pa |

Several choices of the bench come from working runs (run S3-2W).
ngspice's operating point of the whole core from nodesets of the storage nodes, as the plan has it, fell back on gmin stepping at sf, -40 C whenever Newton failed, and the stepping settled every cell at Q = QB with VGNDV at 533 mV.
With every node's level given instead, the transient needs no operating point and starts from the pattern, and Newton finds the operating point from nodesets, VGNDV at the settled value and the stepping off, at every corner.
The nodesets go on each net's main node only, because its extracted pieces follow through the wiring in the first iteration, and a nodeset on each of the core's 7,000 pieces made the operating point take 54 s at sf where it takes 16 s without them (run S3-2MW).
Each operating point is written as three points of a sweep of a source that nothing loads, and every cell must hold the same levels at all three, because with VGNDV free and abstol at 1e-21 the second point settled every cell on the opposite pattern at tt (run S3-2EW).
The standby currents come from that operating point and not from the transient, because at 2 ns the supplies still carry charging currents of the order of the leakage (at tt the n-well's current was still rising, from 39 to 44 pA, between 1 and 2 ns in run S3-2EW).
The decks of the whole core run at abstol 1e-14, because a supply current of some 0.1 pA at sf is resolved only to about 1e-14 A through the core's rail wiring. At 1e-21 Newton did not converge on the operating point behind the footer at sf (run S3-2EW), and the transient stopped at its first time point there with one of the core's extractions (run S3-2MW), whose pieces differ from run to run. Every node voltage still settles to vntol, and in run S3-2EW the standby current at sf differed by 0.03 % from that of a point that happened to converge at 1e-21. The sweep of the cut cells, which have no rail wiring, keeps 1e-21.
The sweep stops 100 mV after the balance, because at -40 C Newton fails at most points above some 0.5 V and each such point costs a transient, and it runs without KLU, with which Newton failed at about half of the points at tt.
In the sweep the footer and the sample cells each get a nodeset of every node, because at ff, -40 C the footer alone needed gmin stepping and took the cells to Q = QB with it.
STBY and the read word line are driven as current sources into 1 ohm, because a voltage source on a gate, whose current is some 1e-17 A, stopped Newton once the time step grew. For the same reason the footer's VGND is ground itself, without an ammeter, because at sf, -40 C in run S3-2C1 a 0 V source there stopped Newton at the first time point.
A largest time step of 50 ps moved the wake-up time by 0.13 % and the bounce by 0.01 % against 10 ps at tt.

The figures of the standby bench at every corner in run S3-2R are given in the following table.
The retention row is met at every corner, with VGNDV at the operating point within 0.03 mV of the settled VGNDV and a drift of at most 0.002 mV.
The footer_leakage stretch row is met at tt with 8.844, and the project row footer_saving at every corner, least at ss with 1.247.

| Corner | Errors | VGNDV (mV) | Leakage ratio | Standby (pA) | Driver (pA) | VGNDV on ground (pA) | Wake-up (ps) | Hold SNM in standby (mV) | Bounce (mV) | gmin share (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 346.77 | 8.844 | 92.98 | 0.9415 | 822.4 | 315.96 | 628.15 | 36.83 | 0.0061 |
| ss | 0 | 484.05 | 1.247 | 20380 | 51.74 | 25420 | 458.13 | 482.75 | 27.81 | 0.0000 |
| ff | 0 | 400.51 | 14.862 | 105.8 | 3.525 | 1572 | 389.89 | 653.38 | 47.84 | 0.0059 |
| sf | 0 | 294.78 | 16.497 | 12.0 | 0.2511 | 198 | 432.84 | 477.85 | 33.83 | 0.0428 |
| fs | 0 | 665.05 | 1.308 | 233000 | 388.6 | 304900 | 463.88 | 299.42 | 27.79 | 0.0000 |

The leakage ratio falls to 1.25 and 1.31 at 125 C, because the clamp conducts far more when hot and holds VGNDV where the cells' leakage has fallen by only a quarter to a third.
At fs the footer and the clamp carry 223.0 of the 233 nA in standby, and at ss 10.65 of 20.38 nA, the rest leaving through the substrate, which the footer does not gate.
At 125 C and the supply of tt and ff, which no corner of the table holds, the ratio is 1.381 and 1.594 with the driver drawing 102.9 and 453.4 pA (run S3-2RH).
The greatest wake-up time over the corners is 463.88 ps at fs, so the published wake-up time is 500 ps, and the tile's wake-up bench, which reads at exactly that time, comes with the tile.

### 3.8 Second Method of the Standby State

`make crosscheck` runs benches/compare_standby.tcl on the standby bench's run folder at fs, 125 C, where VGNDV settles within microseconds.
A transient of 50 us starts from the active state, every node at its pattern level and VGNDV on ground, with the footer off, and VGNDV rises through the cells' leakage alone.
VGNDV may move by no more than 1 mV over the last fifth of the run, and its final value, the leakage ratio from the final current of every supply and the footer cell's own current must each agree with the bench within 10 %.
In run S3-2RX VGNDV reached 665.07 mV against 665.05 mV from the bench (ratio 1.000), the leakage ratio 1.308 against 1.308 (ratio 1.000) and the footer cell's current 388.6 pA against 388.6 pA (ratio 1.000).
The footer cell's own current does not depend on VGNDV, so its agreement checks that both runs read the same supplies, not the device's model.

### 3.9 Leakage Budget

The standby current of the tile's blocks, each from the operating point of its extracted layout at tt before the footer was drawn, is reported in doc/leakage.md, generated by `make budget` (benches/leakage_budget.tcl with the budget bench, benches/budget.tcl) in run S3-2B.
At 27 C the decoder draws 30.65 nA, 86.8 % of the tile's 35.3 nA, the eight peripheries 3.84 nA (10.9 %) and the core with VGNDV on ground 0.82 nA (2.3 %), and at 125 C the shares are almost the same.
The decoder's word-line drivers are not gated, and each row's driver leaks about 37 times its 16 cells, so the footer, which takes the core from 822.4 to 92.98 pA at tt, 27 C (section 3.7), saves 0.73 nA of the tile's 35.3 nA.
The budget bench runs at gmin 2e-19, because at 1e-18 the bound of gmin's current passed 1 % of the core's bit-line current at ff and sf, -40 C.

## 4. Runs

Every figure of this datasheet names one of the runs in the following table.
Runs S1-1 and S1-1X were made on the hvt cell of stage 1, part 1, and the others on the resized cell.
In run S2-1C, after the generators were split by cell family, the bitcell sign-off gave every worst figure of run S1-3 again (hold 557.44, read 237.52, write 480.55, DRV 325.39 and mismatch DRV 237.5 mV, area 5.978 um^2).

| Run | Command | Commit | Result |
|---|---|---|---|
| S1-1 | `taskset -c 0,1 signoff run signoff/wakel_bitcell.toml` | 2a43854 | SIGNOFF OPEN, open only through pending rows |
| S1-1X | `make crosscheck` | 2a43854 with the seed fix of benches/repeat_sample.tcl | Seevinck within 0.01 mV, seed 1 repeats exactly |
| S1-2 | `taskset -c 0,1 signoff run signoff/wakel_bitcell.toml` | 964b52e | SIGNOFF OPEN, open only through pending rows |
| S1-2X | `make crosscheck` | 24765c2 | every comparison within its limit |
| S1-2S | `make study` | d0fb50c | six candidates, every run gave its figures |
| S1-2C | `taskset -c 0,1 bash .ci/run` on a clean clone | f0c86a1 | passed: 161 unit cases, SIGNOFF OPEN, the listed margin miss |
| S1-2M | `make mc` | 964b52e with documents uncommitted | no sample of the 15,030 runs failed; every sample meets every row |
| S1-3 | `taskset -c 0,1 signoff run signoff/wakel_bitcell.toml` | 7d79244 | SIGNOFF OPEN, open only through pending rows; wakel_array4x4 passes drc, lvs, pex and lef; three of four faults caught |
| S1-3T | `make trends` | 791f6d5 | fifteen variants, every one LVS-matched, every run gave its figures |
| S1-3K | `make crossings` | 216d3e2 | every row met at both crossing corners |
| S1-3C | `taskset -c 0,1 bash .ci/run` on a clean clone | 25901af | passed: 243 unit cases, SIGNOFF OPEN, tap check passed, the listed margin miss |
| S2-1 | `taskset -c 2,3 signoff run signoff/wakel_column.toml` | 57c258f | SIGNOFF OPEN, open only through the rows of the extracted columns; the seven periphery cells pass drc, lvs, pex and lef; sense_150mv met; short_bitline_precharge caught |
| S2-1C | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 57c258f | passed: 340 unit cases, both sign-offs SIGNOFF OPEN, tap check passed, every second method within its limit, the listed margin miss |
| S2-1W | the ramp deck of benches/sense.sp, as the offset comparison writes it, run by hand with ngspice without mismatch, rising and falling, with TAIL printed | e832e03 | both ramps change between 4.2 and 5.2 mV; TAIL 1.35 V before SAE in the first cycle and 1.09 V in later ones |
| S2-1M | `taskset -c 2-7 tclsh benches/mc.tcl -j 6`, the command of `make mc` on six cores | e832e03 | no sample of the 15,531 runs failed; every sample meets every row, and 500 sense samples make no error |
| S2-2 | `taskset -c 0,1 signoff run signoff/wakel_column.toml` | d9f1727 | SIGNOFF PASS in 489 s; every row of both columns met, both faults caught |
| S2-2W | working runs: ngspice by hand on the bit-line and write decks that signoff sim wrote at ss, with the largest time step changed (bit-line 5, 10 and 20 ps, write 10 and 20 ps) and on the 4:1 bit-line deck with the default solver against KLU; the resistance from each rail port to its nodes solved from the extracted columns before and after the rails were joined in metal | the layouts of fc3d28d and the benches of d9f1727, before KLU | t150 0.35 % apart at 10 ps against 5 ps, write figures 0.1 % apart at 20 ps against 10 ps; KLU 45 s against 654 s for the 4:1 deck, traces within 10 nV; VGND to the periphery's sources 307 ohm against 16 kohm |
| S2-2X | `taskset -c 2,3 tclsh benches/compare_bitline.tcl` | b040ed7 | t150 within 7.9 % of I t / C |
| S2-2K | `taskset -c 6,7 tclsh benches/crossings.tcl -j 2`, the command of `make crossings` | 42a64fa | every row of both blocks met at both crossing corners |
| S2-2C | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 42a64fa | passed: 512 unit cases, bitcell sign-off SIGNOFF OPEN, column sign-off SIGNOFF PASS, every own check and second method within its limit, the listed margin miss |
| S2-R | `taskset -c 0,1 signoff run signoff/wakel_bitcell.toml` | 30fe59c | SIGNOFF OPEN in 518 s, open only through pending rows; read_snm_mismatch met; widen_access_mismatch caught, widen_access on the locked row still listed |
| S2-RB | `make layout` at 30fe59c and at 06f717e, the commit that moved the general drawing procedures into layout/wakel_parts.tcl, compared by a KLayout XOR of every layer and label and a text comparison of every .mag and LEF | 06f717e | all 14 cells: XOR of zero shapes, LEF identical, .mag identical but for its timestamp lines; each of the six fault patches builds the same 14 cells on both commits |
| S2-RC | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 06f717e | passed in 1125 s: 513 unit cases, bitcell sign-off SIGNOFF OPEN, column sign-off SIGNOFF PASS, every own check and second method within its limit, the listed margin miss |
| S3-1W | working runs at tt, 1.8 V, 27 C: benches/decoder.tcl run by hand with signoff's header on the extracted decoder and core, with the whole netlist and with its couplings grounded, at largest steps of 100, 50, 20, 15 and 10 ps; a transient of the core alone, with and without its couplings grounded, with ngspice's resource report | decoder and core of db2e0f1, benches from 796e972 to 75d29c0 | no errors in any; grounding moves no figure by more than 0.88 %, 15 ps none by more than 0.53 % against 10 ps; the core's factorisation over the same 0.6 ns takes 16.1 s, 2.3 s with the couplings between nets other than the word lines grounded and 1.0 s with all but those between word lines grounded |
| S3-1X | `taskset -c 4,5 tclsh benches/compare_decoder.tcl` | 75d29c0 | both edges within 30 %: rising 0.975, falling 1.022 |
| S3-1C | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 75d29c0 | passed in 2498 s: 606 unit cases and the listed miss of the second method, bitcell sign-off SIGNOFF OPEN, column sign-off SIGNOFF PASS, array sign-off SIGNOFF OPEN only through listed rows with wakel_core16x16 and wakel_row_decoder passing drc, lvs, pex and lef, decoder met at every corner and decoder_row_alias caught; tap check of the core and the decoder passed; every second method within its limit, the listed margin miss |
| S3-1F | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 2f2ace8 | passed in 2594 s with the same results as run S3-1C; array rows 992 s and fault 306 s |
| S3-2W | working runs at every corner: ngspice by hand on the extracted core with ideal footer devices (operating points from nodesets, VGNDV held by a source, DC sweeps, transients from held and from given levels, with and without KLU and with largest steps of 10, 25 and 50 ps), and on the decks of the standby bench in its run folders | layouts of bfbcb8b, benches before a9be58c | the choices of section 3.7 |
| S3-2F | `taskset -c 4,5 signoff run signoff/wakel_array.toml` with the layout groups only, and the footer placed beside the core by a script outside the repository, checked by Magic's full rules and the kit's KLayout deck | b2153f2 | wakel_footer passes drc, lvs, pex, lef and the rebuilt check; the pair shows no error |
| S3-2B | `make budget` | 8af183d | doc/leakage.md |
| S3-2 | `taskset -c 2,3 signoff sim signoff/wakel_array.toml standby --out build/signoff/s32`, while run S3-2C1 used cores 0 and 1 | a9be58c | retention met at every corner, footer_leakage 8.962 at tt, 414 s |
| S3-2X | `taskset -c 2,3 tclsh benches/compare_standby.tcl build/signoff/s32/spec/standby/fs` | a9be58c | VGNDV ratio 1.000, leakage ratio 0.990, within 10 % |
| S3-2C1 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | a9be58c | failed: array sign-off SIGNOFF FAIL, because the standby bench at sf stopped at its first time point with the footer's VGND on a 0 V source; stopped by hand after the verdict |
| S3-2C | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 5ce3c53 | passed in 2743 s: 784 unit cases and the listed miss, bitcell sign-off SIGNOFF OPEN, column SIGNOFF PASS, array SIGNOFF OPEN only through listed rows with wakel_footer passing drc, lvs, pex and lef, retention met at every corner and footer_leakage 8.956 at tt; every own check and second method within its limit, the standby comparison 1.000 and 0.990 |
| S3-2D | `taskset -c 3 signoff sim signoff/wakel_array.toml decoder --corner ss --at temp=-40 --at vdd=1.62` | bc1678d | errors 0, delay 939.65 ps rising and 649.70 ps falling, rise 172.51 ps, fall 138.12 ps |
| S3-2EW | working runs: the supply currents of the standby bench's transient at tt, and the operating point of benches/standby_point.sp built by hand from the decks of the bench's run folders at every corner, at abstol 1e-21 and 1e-14, as a DC sweep and as a short transient | bench of bc1678d | VGNDV within 0.03 mV of the sweep's at every corner; at sf the point converged at 1e-21 only as the sweep's first point, and the standby current at 1e-14 was 0.03 % apart |
| S3-2E | `taskset -c N signoff sim signoff/wakel_array.toml standby --corner C`, one corner on each of five cores | ca4724b | retention met at every corner; leakage ratio with every supply counted 1.295 at tt, under 1 at ss and fs |
| S3-2EX | `taskset -c 5 tclsh benches/compare_standby.tcl` on the run folder of S3-2E at fs | ca4724b | VGNDV ratio 1.000, leakage ratio 1.000, footer cell's current 1.000 |
| S3-2HW | working runs: the standby transient of run S3-2E's folders at sf, fs and ff with the pull-up's model and width changed in the extracted footer (pfet_01v8_hvt of 3, 4, 5 and 7 um), and the lone hvt pfet's current at half the supply at every corner for widths of 3 to 7 um | ca4724b | at sf 550 ps with 3 um and 407 ps with 5 um, against 427 ps for the standard pull-up; at ff 317, 369 and 230 ps at 3, 5 and 7 um; the 3 to 5 um bin's current falls with width at ff, -40 C only |
| S3-2H | `taskset -c 5 signoff run signoff/wakel_array.toml --only drawn`, `$PYTHON_EXE checks/tap_distance.py --cell wakel_footer build/layout/wakel_footer.gds`, and the footer beside the core and 0.2 um into it in a scratch cell, checked by Magic's full rules and by the kit's KLayout deck (sky130A_mr.drc) | 7276db4 | wakel_footer passes drc, lvs, pex and lef; n-well 5.188 um and substrate 3.855 um from a tap; the pair shows no error in either, the overlapped pair 143 in Magic and 77 in KLayout |
| S3-2MW | working runs: the standby bench at every corner with nodesets on each net's main node and abstol 1e-21 in the transient, and the operating point behind the footer at sf by hand with and without the pieces' nodesets | a914f16 with the nodeset change | the transient at sf stopped at its first time point ('trouble with node vbl#branch'); the point took 54 s with the pieces' nodesets and 16 s without, with the same VGNDV within 0.005 mV |
| S3-2R | `taskset -c N signoff sim signoff/wakel_array.toml standby --corner C`, one corner on each of five cores | 398b6c7 | retention met at every corner; footer_leakage 8.844 at tt; footer_saving met at every corner, least 1.247 at ss; wake-up at most 463.88 ps; 139 to 155 s a corner |
| S3-2RX | `taskset -c 2 tclsh benches/compare_standby.tcl` on the run folder of S3-2R at fs | 398b6c7 | VGNDV ratio 1.000, leakage ratio 1.000, footer cell's current 1.000 |
| S3-2RH | `taskset -c N signoff sim signoff/wakel_array.toml standby --corner C --at temp=125` for tt and ff | 398b6c7 | retention met; leakage ratio 1.381 and 1.594 |
| S3-2C2 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | a914f16 | passed in 4567 s: array rows 2097 s with nodesets on every piece in both operating points, footer_leakage 8.845 at tt, footer_saving met |
| S3-2RC | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 8fc1697 | passed in 3848 s: 806 unit cases and the listed miss, bitcell sign-off SIGNOFF OPEN, column SIGNOFF PASS, array SIGNOFF OPEN only through pattern, pattern4 and control_window, with retention met at every corner, footer_leakage 8.845 at tt and footer_saving 1.247 at least; every own check and second method within its limit, the standby comparison 1.000, 1.000 and 1.000 |
| S3-2RC2 | `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 17badfc | passed in 4117 s on the machine of run S3-2RC, with its results: array rows 1638 s, decoder_row_alias copy 505 s, footer_leakage 8.844 at tt, footer_saving 1.247 at least, the standby comparison 1.000, 1.000 and 1.000 |

## 5. Budget

The sign-off of stage 1, with extraction, the 45 conditions of each row, 360 read and 120 DRV mismatch runs, the 4x4 tile and four faults, took 405 s of wall time on 2 cores in run S1-3.
Run S1-2 took 578 s for the same rows while it shared the machine with run S1-2M, and stage 1, part 1 took 183 s in run S1-1.
The stage must stay under 15 minutes on 2 cores.
The whole of .ci/run, with the unit tests, this sign-off, the own checks and the second methods, took 499 s on 2 cores on a clean clone at commit 25901af with an empty HOME (run S1-3C), where the sign-off's rows took 384 s.
In run S1-3 the DRC, LVS, extraction and LEF checks of all five cells, the tile among them, took 12 s together, and the four faults 48 s.

The sign-off of stage 2, part 1, with the seven periphery cells, the sense bench at 40 mismatch samples and five corners and one fault, took 92 s of wall time on 2 cores in run S2-1, of which the sense bench took 84 s and the DRC, LVS, extraction and LEF checks 11 s.
The whole of .ci/run, now with both sign-offs and the offset comparison, took 641 s on 2 cores on a clean clone at commit 57c258f with an empty HOME (run S2-1C).
The sign-off of stage 2, part 2, with both columns, their bit-line benches at ss (and the 2:1 one at every corner for the stretch row), their write benches at every corner and the two faults, took 489 s of wall time on 2 cores in run S2-2.
Of this the benches took 354 s and the faults 135 s, most of it the halved driver's write bench at five corners.
Each run of the extracted columns uses the KLU solver, without which the 4:1 column's runs took 9 to 11 minutes each in a first attempt at run S2-2 on a machine shared with other runs.
The whole of .ci/run, with both sign-offs, the probe-label check and the bit-line comparison, took 1005 s on 2 cores on a clean clone at commit 42a64fa with an empty HOME (run S2-2C).

The project row read_snm_mismatch adds 80 runs of the read bench to the bitcell sign-off, and its fault entry another 80 on the widened cell.
In run S2-R the bitcell sign-off took 518 s on 2 cores, of which the rows took 426 s and the five fault entries 91 s, against 405 s in run S1-3.
The whole of .ci/run took 1125 s on 2 cores on a clean clone at commit 06f717e with an empty HOME (run S2-RC).

The array sign-off of stage 3, part 1, with the core and the decoder, took 1283 s of wall time on 2 cores in run S3-1C.
The decoder bench at five corners took 948 s of it and the decoder_row_alias copy 307 s, because the bench holds the whole extracted core and a run takes some 300 s on one core even with the core's couplings grounded and 15 ps steps.
The faulty copy costs about a third of that, because its runs stop at the fifth address.
The DRC, LVS, extraction and LEF checks of both cells took 19 s, and the second method of the word line 110 s in run S3-1X.
The whole of .ci/run took 2498 s on 2 cores on a clean clone at commit 75d29c0 with an empty HOME (run S3-1C), while another run shared the machine for its first ten minutes, and 2594 s alone at commit 2f2ace8 (run S3-1F).
The remaining stage-3 benches on the core and the tile must therefore fit into some 16 minutes, and the footer's standby bench and the window slice are to be measured against that before the tile is drawn (design review DR-25).

The standby bench adds five corners to the array sign-off, each a sweep of four cells and the footer, a butterfly, a transient of the whole core and footer over 4.5 ns, an operating point of the core and footer and one of the core on ground.
In run S3-2R a corner took 139 to 155 s on one core, while the other corners used four other cores, of which the transient took about 63 s, the operating point behind the footer 38 s and the core on ground 25 s at tt.
It took 414 s on 2 cores in run S3-2, while run S3-2C1 used the other two, against some 77 s for one corner at tt alone in run S3-2W, and the cold corners take longest, where the core's operating point on ground and the transient's start need most iterations.
The long transient of the second method took 33 s in run S3-2X.
The budget bench is run only by `make budget`, because no row uses it and signoff runs no such bench.
In run S3-2C the array sign-off's rows took 1147 s, the decoder_row_alias copy 321 s and the checks of the three cells 19 s, and the whole of .ci/run took 2743 s on 2 cores on a clean clone at commit 5ce3c53 with an empty HOME.
In run S3-2RC, on another machine, the array sign-off's rows took 1514 s, the decoder_row_alias copy 470 s, and the whole of .ci/run 3848 s on 2 cores, 248 s over the limit of 60 minutes, and 4117 s at commit 17badfc in run S3-2RC2, the same work, which shows how much the machine's speed varies.
That machine ran the bitcell rows in 564 s, the column rows in 482 s and the decoder_row_alias copy in 470 s, against 426, 354 and 321 s in runs S2-R, S2-2 and S3-2C, so it is some 1.3 to 1.5 times slower, and the stage-3 benches must be made faster before the window slice is added (design review DR-25).
