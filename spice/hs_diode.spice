* high-side active diode: COMP_1 and the PMOS switch

.include ../build/xschem/comp_n.spice
.include ../build/xschem/switch_hs.spice

.subckt hs_diode VIN VOUT VAUX VCTL VSS IB EN
x1 VCTL VSS IB VIN VOUT on closed comp_n
x2 VAUX VSS on EN VIN VOUT closed switch_hs
.ends
