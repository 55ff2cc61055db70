# Ring: drawing of the band bank

## 1 Design

The ring's Magic drawing script (layout/ring.tcl) draws the band bank of one node, the seven cap_cmim CB0 to CB6, by the proc band_bank, and writes it as the trial cell ring_bank. The proc takes the bank's lower-left corner, a tag for the instance names, the node's net and the seven bank nets, so the whole ring can call it once a node. The switches, the latches, the stages and the fine columns are drawn by the procs of the other parts (design note on the drawing of the ring's parts).

The plates stand in four columns as the floorplan places them (Ring: floorplan, wire estimate and top-rate margin, section 2): bit 6 alone, bit 5, bits 4 and 3 stacked, and bits 2, 1 and 0 stacked and centred in their column. Every bottom plate (Metal5) encloses its MIM by 0.6 um, and neighbouring columns are 0.24 um apart (M5.e, a plate wider than 0.39 um with a parallel run above 1 um). The bank node of each bit is its own bottom plate. The ring node is strapped on TopMetal1 (1.64 um) by one run across the four columns and one run down each stacked column, over the plates' contacts.

The kit's Magic PCell draws its plate centred on the cell's origin, so a side that is an odd multiple of 5 nm comes out 5 nm wide (5.640, 8.000 and 11.330 um for bits 4 to 6). How each plate is drawn is given in Table 1.

| Bit | Side (um) | Drawn by | Contact inset from the MIM edge |
|---|---|---|---|
| 0 | 1.37 | Magic PCell, wmin and lmin 1.14 um, cap_surround 0.1 um | 0.1 um |
| 1 | 1.96 | Magic PCell, wmin and lmin 1.14 um | 0.2 um (PCell default) |
| 2 | 2.79 | Magic PCell, wmin and lmin 1.14 um | 0.2 um |
| 3 | 3.97 | Magic PCell, wmin and lmin 1.14 um | 0.2 um |
| 4 | 5.635 | layers (metal5, mimcap, mimcc) | 0.2 um |
| 5 | 7.995 | layers | 0.2 um |
| 6 | 11.325 | layers | 0.2 um |

Without wmin and lmin the PCell replaces 1.37 and 1.96 um by 2.00 um. The cut from the top plate to TopMetal1 is written on Vmim (129/0), which Magic's mimcc and the kit's KLayout cmim PCell both use, as 0.42 um squares 0.36 um inside the contact area. With the PCell's 0.2 um inset, bit 0's contact is 0.97 um wide and holds no cut, so bit 0 is drawn with a 0.1 um inset, which leaves one centred cut 0.475 um inside the MIM.

## 2 Ports

The trial cell's ports are labelled in the top cell, as listed in Table 2.

| Port | Layer | Description |
|---|---|---|
| node | TopMetal1 | ring node, the MIM top plates (PLUS) |
| bank[0] to bank[6] | Metal5 | bottom plate of bit 0 to 6, a 0.4 um square on the plate's rim |

## 3 Use

The bank is drawn, extracted and checked as the trial cell ring_bank of `make layout-parts`, beside the other parts of the ring (design note on the drawing of the ring's parts). The target extracts it with `signoff extract tests/cases/ring_parts.toml ring_bank`, runs signoff's DRC and LVS on it and runs the bank check (layout/bank_check.py with the Python that has the klayout module). The bank check prints the extracted sizes beside those of the hand-written schematic (tests/cases/ring_bank.spice, the schematic's seven sizes) and counts the Vmim and TopVia1 cuts over every MIM from the GDS. Each plate is matched by size to a capacitor of the schematic, smallest first, and both sides and the area must agree within 1 %. The check fails on any of the cases below, and a file it cannot read fails with the reason.

- an area or side error above 1 %, in the extracted netlist or on a plate (exactly 1 % passes)
- a plate whose size is not in the schematic, or a plate that is not a rectangle
- a count of extracted capacitors or of MIM plates that differs from the schematic's
- a plate without a Vmim cut, or a cut less than 0.36 um inside the MIM
- a missing file, a netlist or GDS without cap_cmim or MIM, or a cap_cmim line that cannot be parsed (m other than 1 included)

The tests in tests/test_bank_check.py write small decks and a GDS with known answers.

## 4 Results

All figures below are from one run of the bank's own target of that time (make layout-bank, with the trial configuration tests/cases/ring_bank.toml, since merged into `make layout-parts`) and the timed reruns of its steps on the same tree. The extracted sizes are given in Table 3.

| Bit | Schematic (um) | Extracted (um) | Area error |
|---|---|---|---|
| 0 | 1.37 x 1.37 | 1.370 x 1.370 | 0.00 % |
| 1 | 1.96 x 1.96 | 1.960 x 1.960 | 0.00 % |
| 2 | 2.79 x 2.79 | 2.790 x 2.790 | 0.00 % |
| 3 | 3.97 x 3.97 | 3.970 x 3.970 | 0.00 % |
| 4 | 5.635 x 5.635 | 5.635 x 5.635 | 0.00 % |
| 5 | 7.995 x 7.995 | 7.995 x 7.995 | 0.00 % |
| 6 | 11.325 x 11.325 | 11.325 x 11.325 | 0.00 % |

The cuts over each plate, counted from the GDS, are given in Table 4. No TopVia1 (125/0) lies over any plate.

| Bit | Vmim cuts | Least MIM enclosure (um) |
|---|---|---|
| 0 | 1 | 0.475 |
| 1 | 1 | 0.770 |
| 2 | 1 | 1.185 |
| 3 | 4 | 1.145 |
| 4 | 16 | 0.715 |
| 5 | 36 | 0.635 |
| 6 | 64 | 1.040 |

The checks and their wall times on two cores are given in Table 5.

| Step | Command | Result | Time |
|---|---|---|---|
| Drawing | Magic with layout/ring.tcl | bank 33.265 x 12.525 um | 0.24 s |
| Extraction | `signoff extract tests/cases/ring_bank.toml ring_bank` | 7 cap_cmim | 0.73 s |
| DRC and LVS | `signoff run tests/cases/ring_bank.toml --only drc,lvs -j 2` | drc: no violation; lvs: 7 devices and 8 ports match; SIGNOFF PARTIAL | 6.9 s |
| Bank check | `bank_check.py` | failures = 0 | 0.11 s |
| Whole target | `make layout-bank` | exit 0 | 8.1 s |

The DRC ran the kit's main deck and its maximal deck, and MIM.e and MIM.h reported no error. Density and antenna rules were not run. The pex check (`signoff run tests/cases/ring_bank.toml --only drawn -j 2`, run once) gave 18.04 fF of wiring in the trial cell, of which 7.3 fF is on the node (3.4 fF to substrate and 3.9 fF to the bottom plates). The trial bank has no Metal2 latch wiring under it, so this is not yet the figure to set against the floorplan's estimate.

## 5 Failures met

1. In Magic's batch mode the first `magic::gencell` placed no instance ("Box tool must be present"). A box is set before the first plate.
2. Bit 0 by the PCell with its default 0.2 um inset got no cut. The inset is 0.1 um for bit 0.
3. The PCell drew bits 4 to 6 5 nm wide (5.640, 8.000, 11.330 um). The area error was at most 0.18 %, within netgen's 1 %, but not the netlisted size, so those plates are drawn from layers.
4. The first node strap ran 0.88 um below bit 4's TopMetal1 contact, and DRC reported two TM1.b notches (1.64 um) at (23.208, 6.05) and (28.029, 6.05). The run across the columns now lies 1.7 um below that contact.
5. `writeall force` also tried Magic's unnamed start cell. The script names the cells it writes.

## 6 Open points

- The bank needs 33.265 x 12.525 um, against the 33 x 12.5 um of the floorplan. Bit 6's bottom plate is 12.525 um (11.325 um and two 0.6 um rims), and the three Metal5 gaps of 0.24 um do not fit in the 0.455 um that the four plates leave in 33 um. The bank was not resized.
- The MIM.d rule of the kit's deck checks TopVia1 (125/0) only, so the enclosure of the Vmim cuts is checked by the bank check alone.
