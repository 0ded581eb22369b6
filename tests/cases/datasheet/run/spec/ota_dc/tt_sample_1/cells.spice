* The cells of bench ota_dc
* ota, extracted by the project
.subckt ota inp inn outp outn vcm ib sx1 sx2 vdd vss
.ends
