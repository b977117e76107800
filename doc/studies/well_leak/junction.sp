* junction.sp  one feedback well's junction to the substrate, reversed by 1.5 V

* The study script replaces HEADER and NETLIST; the netlist holds one
* diode, Xwell, at the feedback well's drawn size between nodes 0 and w.
* gmin is far under the diode's own current at every corner, so that the
* figure is the kit's.
.include HEADER
.include NETLIST
.option gmin=1e-22

Vw w 0 1.5

.control
op
let leak_pa = -i(Vw) * 1e12
print leak_pa
.endc

.end
