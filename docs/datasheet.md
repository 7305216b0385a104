# Wakel Datasheet

## 1. Bitcell

### 1.1 Design

wakel_bitcell is a six-transistor cell drawn with the ordinary SKY130 logic rules, without a core-area layer or a special SRAM device.
It is assembled from one wakel_pair, the cross-coupled inverters, and two wakel_access devices that share their storage-node diffusion with the pull-downs.
The pull-ups are pfet_01v8_hvt devices, which lower the cell's leakage to the supply.
Every device is painted by the project's generator, because the kit's device generators add contacts and spacing that a bitcell cannot afford.

The device sizes are given in the following table.

| Device | Model | W (um) | L (um) | Count |
|---|---|---|---|---|
| pull-down | sky130_fd_pr__nfet_01v8 | 0.64 | 0.15 | 2 |
| pull-up | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | 2 |
| access | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | 2 |

The cell ratio is CR = (W/L) of the pull-down over (W/L) of the access device, and the pull-up ratio is PR = (W/L) of the pull-up over (W/L) of the access device.
The drawn cell has CR = 1.52 and PR = 1.00.

### 1.2 Site and Cell Sizes

Every cell of the library is a row cell on wakel_site, which is 0.04 um wide and 2.45 um high.
The site height is the bitcell pitch along the bit line.
The site width is a placement grid and not the bitcell pitch, because the tap strip and the primitives are narrower than the bitcell and must also fall on whole sites.
The bitcell is 60 sites wide, so its pitch along the word line is 2.40 um.

The cell sizes are given in the following table, as Magic writes them into the LEF views.
The area is the bounding box of all drawn layers, which is exactly the site width times the site height for every cell (design review DR-12).

| Cell | Width (um) | Height (um) | Area (um^2) |
|---|---|---|---|
| wakel_bitcell | 2.40 | 2.45 | 5.88 |
| wakel_pair | 1.92 | 2.45 | 4.704 |
| wakel_access | 0.96 | 2.45 | 2.352 |
| wakel_tapstrip | 0.84 | 2.45 | 2.058 |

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

Note that the kit names the nfet first in its skewed corners.
In sf the nfet is fast (threshold 27 mV lower, mobility 5% higher than tt) and the hvt pfet is slow (threshold 34 mV higher in magnitude, mobility 10% lower), and fs is the opposite skew.

### 1.5 Measurement

The hold and read butterflies come from one instance of the cell.
Q is forced through a source and QB is read, and then QB is forced and Q is read, in the same run, so that a mismatch sample is one cell (design review DR-8).
The sweeps step by 1 mV.
Each lobe's static noise margin is the side of the largest square that fits in it, found in axes rotated by 45 degrees.
The reported SNM is min(SNMH, SNML).
In the hold bench the word line is low, and in the read bench the word line and both bit lines are at the supply.
The read bench also records the current drawn from the Q source in the forward sweep, the N-curve.
Its static voltage noise margin (SVNM) is the distance from the first zero crossing to the second, and its static current noise margin (SINM) is the peak current between them.

The largest-square method is compared at tt, 27 C and 1.8 V with Seevinck's rotated-source circuit in separate decks.
The two must agree within 2 mV.
In run S1-1X they agree within 0.01 mV for both lobes of the hold and the read butterfly.

### 1.6 Sign-off Figures

All figures of this section come from run S1-1 of section 2, on the extracted cell.
The rows of the specification are given in the following table, each with its worst condition.

| Row | Limit | Worst | Condition | Status |
|---|---|---|---|---|
| hold_snm | at least 300 mV | 549.5 mV | sf, -40 C, 1.62 V | met |
| read_snm | at least 150 mV | 234.5 mV | sf, 125 C, 1.62 V | met |
| bitcell_area | at most 8 um^2 | 5.88 um^2 | bounding box | met |
| bitcell_area_small (stretch) | at most 6 um^2 | 5.88 um^2 | bounding box | met |
| read_snm_3sigma (stretch) | at least 100 mV | 221.0 mV | tt, 125 C, 1.62 V, 40 samples | met |
| write_margin | at least 250 mV | | | not measured, stage 1, part 2 |
| drv | at most 450 mV | | | not measured, stage 1, part 2 |
| drv_mc | at most 450 mV | | | not measured, stage 1, part 2 |

The least value of each figure at each process corner, over the nine supply and temperature conditions, is given in the following table.

| Corner | Hold SNM (mV) | Read SNM (mV) | SVNM (mV) | SINM (uA) |
|---|---|---|---|---|
| tt | 635.4 | 311.5 | 534.7 | 136.7 |
| ss | 631.7 | 337.2 | 516.0 | 122.9 |
| ff | 608.3 | 279.7 | 544.7 | 147.3 |
| sf | 549.5 | 234.5 | 377.6 | 119.3 |
| fs | 653.8 | 378.0 | 627.3 | 138.1 |

At tt, 27 C and 1.8 V the cell has a hold SNM of 705.8 mV, a read SNM of 354.2 mV, an SVNM of 610.8 mV and an SINM of 197.3 uA.
The read SNM is least at 125 C and 1.62 V on every corner, while the SVNM of sf, ss and tt is least at -40 C and 1.62 V.
At sf, -40 C and 1.62 V the N-curve crosses zero five times, and its SVNM of 377.6 mV is measured between the first two crossings.

Over 40 mismatch samples at tt, the read SNM's mean minus three standard deviations is least at 125 C and 1.62 V, where it is 221.0 mV.
In run S1-1X, mismatch seed 1 of the hold bench at tt, 27 C and 1.8 V gives SNMH = 701.5 mV and SNML = 714.0 mV in each of two runs, so one sample is one cell with unequal lobes (design review DR-8).

### 1.7 Faults

Two faults are planted in copies of the project by the sign-off, and the results of run S1-1 are given in the following table.

| Fault | Change | Expected to fail | Result |
|---|---|---|---|
| cut_poly_diffusion | poly-to-diffusion spacing of the generator set to 0.050 um, under the 0.075 um rule | drc | caught, four poly.4 errors in wakel_bitcell |
| widen_access | access width set to the pull-down width, 0.64 um, in generator and schematic | read_snm | not caught, worst read SNM 154.6 mV at sf, 125 C, 1.98 V |

With the access device as wide as the pull-down (CR = 1.0), the read SNM falls by 98 mV at its worst condition but stays 4.6 mV above the row.
The fault therefore stays open as wakel_bitcell:faults:widen_access (design review DR-14).
The cell is not resized to make the fault visible.

## 2. Runs

Every figure of this datasheet names one of the runs in the following table.

| Run | Command | Commit | Result |
|---|---|---|---|
| S1-1 | `taskset -c 0,1 signoff run signoff/wakel_bitcell.toml` | 2a43854 | SIGNOFF OPEN, open only through pending rows |
| S1-1X | `make crosscheck` | 2a43854 with the seed fix of benches/repeat_sample.tcl | Seevinck within 0.01 mV, seed 1 repeats exactly |

## 3. Budget

The sign-off of the bitcell, with extraction, the 45 conditions of each row, 360 mismatch runs and both faults, took 183 s of wall time on 2 cores in run S1-1.
The write, DRV and Monte Carlo benches of stage 1, part 2 add to it, and the stage must stay under 15 minutes on 2 cores.
