* icerect top level

.subckt icerect VIN VOUT VSS PGND VAUX VCTL P1 P2 P3

xpump VIN P1 P2 P3 VAUX VSS pump
xbias VCTL VSS IB1 IB2 READY bias
xhs VIN VOUT VAUX VCTL VSS IB1 READY hs_diode
xls VIN PGND VAUX VCTL VSS IB2 READY ls_diode

* wire loads between the blocks
xcib1 IB1 VSS cparasitic C=20f
xcib2 IB2 VSS cparasitic C=20f
xcready READY VSS cparasitic C=30f
xcvin VIN VSS cparasitic C=50f

.ends icerect
