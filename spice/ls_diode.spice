* low-side active diode: COMP_2 and the NMOS switch

.include ../build/xschem/comp_p.spice
.include ../build/xschem/switch_ls.spice

.subckt ls_diode VIN PGND VAUX VCTL VSS IB EN
x1 VCTL VSS IB PGND VIN on closed comp_p
x2 VAUX VSS on EN VIN PGND closed switch_ls
.ends
