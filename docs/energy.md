# Read energy, measured against the energy table

The specification's limit is 1.5 pJ a read at tt, 1.8 V, 27 C. The macro reads at 5.23 pJ
(pattern bench at tt, whole sign-off run `signoff run signoff/umars.toml` of `.ci/run` in a
clean clone of commit 3088de9; the slice from its extracted layout, umars_io the stock
flow's netlist, every other block schematic, the kit's standard cells in umars_io and the
control from their extracted layouts). It read at 4.60 pJ while those cells were the kit's
plain netlists, which give no junction areas and no wiring (docs/failures.md 68): the same
circuit, measured more fully. Each supply pin of umars_top sums
whole lines of the architecture's energy table, so the pattern bench prints the table by
group; finer lines come from scratch runs with the blocks' supplies split further, named
with each figure.

| group (pin) | lines of the table | budget, fJ | floor, fJ | measured, fJ | first circuit, fJ |
|---|---|---|---|---|---|
| umars_io (VDD_IO) | input flops, select decode, data clock gate; the flow's clock tree | 240 | about 250 | 715 (398 on the kit cells' plain netlists; 257 so with the Yosys netlist, no tree) | 260 |
| control (VDD_CTL) | control logic; control lines and their drivers | 100 + 330 | about 450 | 1767 (1463 on the plain netlists) | 2560 with the decoder |
| row decoder (VDD_DEC) | predecoders, row driver and wordline, replica wordline | 80 + 170 + 50 | about 290 | 615 | (with the control) |
| array and replica (VDD_ARR) | replica column (the cells draw their read current from the bitlines) | 40 | about 35 | 76 | 120 |
| slices (VDD_SL) | bitline restore, sense amplifiers, data lines, outputs and loads, write drivers | 180 + 300 + 40 + 110 | about 630 | 2060 | 1990 |
| total | | 1640 | about 1650 | 5234 | 4930 |

Finer, from scratch runs (not the sign-off run), and every comparison below, were made
with the kit's cells as their plain netlists:
- Control, first pass (split-supply scratch read at tt, schematic slice): logic 655-757 fJ,
  lines and drivers 530-542 fJ. The logic is kit cells at about 6 fF a toggled node; the
  done latch, the matched address delay (a flop, a latch and an XOR that move every
  access) and the write tail make up most of it. Lines: SAE into about 65 fF, PCH_B 55 fF,
  EQ_B 20 fF, WLEN 28 fF, WDEN 16 fF.
- Row decoder, first pass (same run): predecoders 248-301 fJ, row driver and wordline
  226-230, replica wordline 114; the kill line added since is about 62 fJ by its load
  (19 fF, estimated).
- One slice on a block bench at tt (schematic, 43 fF lumped bitlines): 578 fJ, of which
  the latch core and done detector 318 (the input pair's reset 138), bitline and data-line
  restore of four columns 125 at the first control's 1.24 V swing, outputs 46, and the
  SAE, PCH_B and EQ_B lines 46, 23 and 13. The drawn slice adds 100 fF of wiring, about
  half of it on nodes that swing fully on every read.

Why 1.5 pJ is out of reach with this structure, line by line:
- The floors of the table's own structure add up to about 1.65 pJ, over the limit before
  any line is above its floor (architecture, energy budget).
- The sense amplifiers' floor is set by the offset: sigma 6 mV needs about 4 um2 of input
  pair a side, and each read charges and returns that gate charge (about 34 fF a side)
  through the data lines and the bitlines (docs/failures.md 19). Halving the pair saved
  about 106 fJ a slice and took sigma to 8.65 mV, over the 8 mV limit.
- The bitline restore follows the swing: 459 fJ per volt for 16 pairs; at the measured
  0.81 V swing it is about 370 fJ against 180 at the 0.39 V target. The swing follows the
  loop from the replica's trip to the wordline's fall (docs/failures.md 15, 43).
- The control is the largest group over its budget (1.77 pJ against 0.43): kit-cell logic
  and drivers sized for the first slice's loads; with umars_io, it is where the kit cells'
  junctions and wiring add their 0.63 pJ (umars_io +0.32, control +0.30).

What is left to try, each priced before it is built: control logic of the project's own
transistors (about -600 fJ by the measured logic share), the wordline ended in the row
driver's output stage (swing to 0.39 V: about -200 fJ of restore), the selected column's
mux turned off as SAE rises (about -80 fJ a slice by a charge-sharing estimate), the
control lines' drivers resized to the extracted loads. Together they would leave about
3 pJ by these estimates, made on the kit cells' plain netlists, and about 3.6 pJ with the
0.63 pJ that the cells' junctions and wiring add: still more than twice the limit.

## The first test mode's cost on a read

Measured before and after the test mode on the same bench, one run each (`signoff sim
signoff/umars.toml pattern --corner tt`; before: the tree of commit 60ca989), the slice
extracted, every other block schematic:

| group | before, fJ | after, fJ | change, fJ | what moved |
|---|---|---|---|---|
| umars_io | 398.2 | 399.9 | +1.7 | the select decode with TM on the high bit's literals, the flow's new placement |
| control | 1466.8 | 1466.8 | 0.0 | the stress timer and the window gate are static on a read |
| row decoder | 617.0 | 636.8 | +19.8 | the mask's parallel nfets in every predecoder stack (13.3 fJ on a block bench), the replica wordline's TM gate (2.3) |
| array and replica | 78.4 | 78.6 | +0.2 | |
| slices | 2042.4 | 2027.5 | -14.9 | no device of the test mode; the select lines' sharper edges from umars_io's new decode, and a start state of the control's toggle flop that the two runs may not share (a run from the other state moved this group by 7 fJ less, circuits' scratch runs) |
| all groups | 4602.8 | 4609.6 | +6.8 | |

Priced for the fourth attempt, not built: umars_predec with its address devices as a tree
(lines 0 and 1 share their A1B device, lines 2 and 3 their A1 device) and the row mask as
three 0.42/0.15 pass devices between the lines' nodes and between the tree's middle nodes.
On a block bench at tt over the pattern's row order, both predecoders with their address
drivers: 296.9 fJ before the mask, 310.0 with the mask as built, 284.4 with the tree and
its pass devices (the mask itself 3.5 fJ), and the predecoded line rises 2 ps sooner than
before the mask at tt and ss. It is not in the macro: its masked lines rise slower in a
stress (four lines of one predecoder reach 0.77 V after 1 ns at ss, against 1.31 V as
built), which the stress window would have to absorb, and the race bench has not been run
on it.

## The weak write's cost on a read

The first test mode is gone (docs/failures.md 63); the weak write adds no device to the
read path but one series NMOS and one PMOS holder's drain on each data line (review U9).
Measured at tt, one run each, the slice extracted, every other block schematic:

| bench | before the first test mode (commit 60ca989) | with the weak write | change |
|---|---|---|---|
| pattern, read energy a read (`signoff sim signoff/umars.toml pattern --corner tt`) | 4602.8 fJ | 4596.8 fJ | -6.0 fJ |
| slice block bench (benches/slice_read.sp in a scratch copy), the slice's energy a read, with the first driver's and the new driver's devices on DL and DLB | 894.97 fJ | 895.04 fJ | +0.07 fJ |

The slice's cost is this small because a read's data-line dip is set by the sense
amplifier's kickback charge, which is fixed: the extra drains make the dip shallower and
add no restore energy. The pattern figure by group: umars_io 399 fJ, control 1463, row
decoder 621, array and replica 78, slices 2035; the 6 fJ less than before is within the
spread that the control's toggle flop's start state gives a run (the group table above).
The pattern bench now runs with device bypass (CI cost, review U2), which adds 2.0 fJ at tt
(signoff sim at tt); the whole run's figure is in the README.
