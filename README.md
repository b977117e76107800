# cistern-cells

cistern-cells generates parameterised SKY130 analog primitives for the 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) run at 3.3 V, with the MIM capacitor (cap_mim_m3_1) and the high-resistance poly resistor (res_high_po_0p35). Each primitive is produced in three views from one parameter set: a Magic Tcl script that draws the layout with the PDK's own device generators, an xschem symbol and an xschem schematic. Blocks are composed from the same primitives. The first block is a 3.3 V AC-coupled bandpass VGA with a 4-bit gain code, and the second a comparator with an offset-trim DAC.

The primitives built so far are listed below.

| primitive | class | module | structure |
|---|---|---|---|
| mirror | `Mirror` | `cistern_cells.primitives.mos` | reference and outputs of integer ratio interleaved in one row, a dummy finger at each end, common gate, guard ring, tap columns in long rows |
| pair | `Pair` | `cistern_cells.primitives.mos` | two-row common-centroid placement (ABBA over BAAB), dummies at both row ends, shared source, guard ring, tap columns in long rows |
| device row | `Row` | `cistern_cells.primitives.mos` | devices of one finger size interleaved in one row, each with its own gate, source and drain, dummies at both ends, guard ring |
| guard ring | `GuardRing` | `cistern_cells.primitives.guard` | closed p+ tap ring (to vss), or n+ tap ring in n-well (to vdd), strapped in li and met1 |
| resistor string | `ResistorString` | `cistern_cells.primitives.resistor` | equal res_high_po_0p35 segments in series, every tap brought out on met2, a dummy segment at each end, p+ guard ring |
| switch bank | `SwitchBank` | `cistern_cells.primitives.switch` | per bit an nfet from the plate to `in` and one to `vss`, 2^i units each, a local inverter for the complement |
| pseudo-resistor | `PseudoResistor` | `cistern_cells.primitives.switch` | two diode-connected pfets in series in an n-well of their own with the well as a port, optional nfet reset switch |
| capacitor array | `CapArray` | `cistern_cells.primitives.capacitor` | equal cap_mim_m3_1 units in groups of integer weight, common-centroid, a ring of dummy units on vss, common top plate on met4 |

The VGA's cells built so far are listed below. Each is composed of the primitives above, and signed off in signoff/vga.toml.

| cell | class | module | content |
|---|---|---|---|
| vga_opamp | `Opamp` | `cistern_cells.blocks.opamp` | two-stage Miller op-amp: pfet common-centroid input pair in its ring, nfet mirror load, pfet tail, nfet common-source second stage with a pfet source, MIM Miller capacitor and res_high_po nulling resistor |
| vga_bias | `Bias` | `cistern_cells.blocks.bias` | constant-gm pfet beta multiplier with a res_high_po resistor and a start-up branch; sinks the op-amp's reference current |
| vga_array | `InputArray` | `cistern_cells.blocks.input_array` | input groups of 1, 2, 4 and 8 units and C_f in one common-centroid MIM array, the 4-bit switch bank with its `rst` override to vss, and the feedback element of four pseudo-resistor stages, each in its own well on its middle node, with pfet resets and grading capacitors |
| vga_vcm | `Vcm` | `cistern_cells.blocks.vcm` | mid-supply reference: a res_high_po divider tapped at 0.45 vdd, a pseudo-resistor and a pfet reset from the tap to `vp` in a well on the tap, and a 5 pF MIM capacitor from `vp` to vss |
| vga | `Vga` | `cistern_cells.blocks.vga` | the VGA: the four cells above read as subcells, the op-amp, reference and bias turned over above a channel of met4 tracks on the input array, with `sum` and `vp` labelled |

The VGA's device sizes are parameters of its sub-cells' classes. The op-amp's are those of the `Opamp` constructor in cistern_cells/blocks/opamp.py, listed element by element in doc/vga_opamp.md, section 2. cistern_cells/cells.py makes vga_opamp and the other VGA cells from these classes with their default sizes, and a cell of other sizes is made there by passing the sizes to its constructor.

The datasheets are doc/primitives.md, doc/vga_opamp.md and doc/vga.md, the design review table is doc/design_review.rst, and the crossings study's table of margins is doc/crossings.md. doc/studies/well_leak holds the three recorded attempts at carrying the feedback wells' leakage to the substrate, with the script that ran them.

## Set-up and use

The machine needs Magic, xschem, netgen, ngspice, KLayout, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is a required tool: it judges DRC, LVS, extraction and the specification's rows, and only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` still has rows in signoff/pending.

The two commands below do all set-up on a fresh machine.

| command | what it does |
|---|---|
| `make all` | installs the package, builds every cell's views under build/, builds and signs off the example of section "A designer's own cells", runs the guard-ring check on every cell drawn with closed rings, runs `signoff run` on every configuration in signoff/, draws the VGA's Bode plot, start-up plot and swing plot from the benches' logs into build/vga_bode.png, build/vga_startup.png and build/vga_swing.png, writes the noise bench's figures and device groups by corner into build/vga_noise.md, and checks the bench's input pair channel noise at tt against the formula 4kT gamma / gm |
| `make test` | installs the package with pytest and runs the tests |

After `make all` on a committed tree, `make datasheet` rewrites every table between the datasheet markers of doc/vga.md, doc/vga_opamp.md and doc/primitives.md from that sign-off's output, each with the command and the commit of its run, and redraws the pictures in doc/. It refuses a sign-off made on a tree with changes under cistern_cells/, benches/, signoff/ or ranges/. tests/test_datasheet.py fails once one of those folders differs from the commit that the tables name, so every change to the design is followed by `make all` and `make datasheet`. `make datasheet` also runs the targets below, whose output only the datasheets read.

| command | what it does |
|---|---|
| `make opamp-cm` | the op-amp's bench with `vp` from 0.40 to 0.60 of vdd |
| `make pair-choice` | the input pair's noise against an nfet pair of the same area |
| `make primitive-sims` | the primitives' mismatch samples and schematic runs, into build/primitive_sims |
| `make gmin-study` | the VGA's ac, op and loop_dc benches with the decks' gmin at 1e-15 S, one decade under the sign-off's, kept in doc/records/vga_gmin.csv by `python3 -m cistern_cells.gmin` |
| `make ranges` | builds the cells of ranges/ (the largest MOS cells, the capacitor arrays at the ends of the range, and VGA tops with one sub-block of a generator review's draw), judges DRC, LVS and extraction, and runs the capacitor bench on the arrays |

Two tools serve a design change. `python3 -m cistern_cells.record BUILD CONFIG OUT` keeps a sign-off's figures (the least and greatest of each row at each corner or sample, and every cell's area) in a small CSV under doc/records, so that a datasheet table can set the run before a change beside the run after it. `python3 -m cistern_cells.netcap NETLIST CELL NET` sums the capacitors of an extracted netlist from one net to each other net, a second calculation beside a bench's admittance.

A generator review's random draw is `make draw SEED=N COUNT=K KINDS="mirror pair ..."`. It writes build/draw/N/cells.py and build/draw/N/draw.toml with cistern_cells.draw, builds the cells and judges DRC, LVS and extraction. The kinds are mirror, pair, row, switch, pseudo, string, cap, opamp, bias, input_array and vcm, and the bounds of each are a table at the top of cistern_cells/draw.py.

`make crossings`, run after `make build` on a committed tree and outside `make all` and CI, runs each block's shortest benches on the extracted netlists at the 40 crossings of process (tt, ss, ff, sf, fs), vdd (3.0 and 3.6 V), temperature (-40 and 125 C) and passives (high and low), one `signoff sim` a block with each run in its own folder, and the VGA's overload case at tt and at the crossing of the worst start-up. It keeps the worst figure of each row at each crossing in doc/records/crossings.csv and writes the table of margins doc/crossings.md, both with the commit that ran, using `python3 -m cistern_cells.crossings`. CORES=N sets the cores it shares (all by default).

After `make all`, `make swing-twin` reruns the swing bench at the four corners where its rows run, with no signal in either of its twin runs, on the netlists that the sign-off's swing runs left with their wire pieces under 1 Ohm merged, and prints mean_shift_mv, which must read under 1 mV (doc/vga.md, section 7).

## Python API

A primitive is built from its parameters, and out-of-range values or a name that is not a plain identifier raise `ValueError` before any file is written. `build` writes only under its `out` folder.

```python
from cistern_cells.primitives.mos import Mirror
from cistern_cells.build import build

mirror = Mirror("mirror_n_1to3", "n", w=2, l=1, ratios=(3,), fingers=8)
print(mirror.port_names())        # ['ref', 'out1', 'vss']
build(mirror, out="build")        # build/tcl, build/mag, build/gds, build/xschem, build/netlist
```

## A designer's own cells

A parameter set of one's own needs no change to the library. It is listed in a Python file as `CELLS`, built from the command line into a folder of its own, and signed off by a configuration of its own. The example below is committed as doc/example/my_cells.py, and `make all` builds it and signs it off, so this path is run on every CI run.

```python
from cistern_cells.primitives.capacitor import CapArray
from cistern_cells.primitives.mos import Mirror, Pair
from cistern_cells.primitives.resistor import ResistorString

CELLS = [
    Mirror("my_mirror_n_1to4", "n", w=3, l=2, ratios=(4,), fingers=10),
    Pair("my_pair_p_x6", "p", w=5, l=1.5, units=6),
    CapArray("my_cap_1_1_2", unit=10, weights=(1, 1, 2)),
    ResistorString("my_string_4x8", segments=4, length=8),
]
```

A cell name is a letter followed by letters, digits and underscores, because it becomes a file name in every view and a subcircuit name in SPICE. Any other name is refused with `ValueError` in the constructor.

```sh
cistern-cells list --from doc/example/my_cells.py
cistern-cells build --from doc/example/my_cells.py --out build/example
cistern-cells build --from doc/example/my_cells.py my_pair_p_x6 --out build/example
signoff run doc/example/my_cells.toml
```

The sign-off configuration, doc/example/my_cells.toml, names the cells and where their views were built, the corners, and a bench with one row. Its first part is shown below. DRC, LVS and RC extraction need only this part, and the `spec` check needs at least one `[[spec]]` row measured by a bench (doc/example/mirror.sp measures the mirror's ratio). `signoff help spec` gives the form of corners, benches and rows.

```toml
kind = "analog"
kit  = "sky130"

[library]
cells      = ["my_mirror_n_1to4", "my_pair_p_x6", "my_cap_1_1_2", "my_string_4x8"]
layout     = "build/example/gds/{cell}.gds"
schematic  = "build/example/netlist/{cell}.spice"
parasitics = "rc"
```

A built cell opens in Magic from its own folder, where the kit's device cells were saved beside it, and in xschem with the kit's symbol library.

```sh
cd build/example/mag/my_mirror_n_1to4
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc my_mirror_n_1to4.mag
cd -
xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc build/example/xschem/my_mirror_n_1to4.sch
```

The GDS is build/example/gds/my_mirror_n_1to4.gds, and the netlist that LVS compares is build/example/netlist/my_mirror_n_1to4.spice.

## Command line

The cells that the project signs off are named in cistern_cells/cells.py. `cistern-cells` is the script that pyproject.toml's entry point makes for `cistern_cells.cli:main`, so `python3 -m cistern_cells.cli` is the same command with the same arguments, for a machine where the script is not on the PATH.

```sh
cistern-cells list
cistern-cells build mirror_n_1to1 pair_p_x4 --out build
cistern-cells bench --out build/benches
cistern-cells check-guard build/gds/vga_opamp.gds vga_opamp
```

`check-guard` prints "missing guard ring" and exits with 1 when a MOS device of the cell is not in a closed tap ring of its own well type within 15 um, and exits with 2 when the GDS cannot be checked (doc/primitives.md, section 10).

## Open items

Every figure not yet met and every cell, bench or fault of the specification not yet built is listed in signoff/pending with its reason. CI prints that list after each sign-off run.
