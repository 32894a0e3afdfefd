* the inverter of "CMOS Layout, DRC and LVS", section "Extraction and LVS", sizes in lambda
.SUBCKT inverter A Y VDD GND
M1 Y A GND GND nmos w=6 l=2
M2 Y A VDD VDD pmos w=12 l=2
.ENDS
