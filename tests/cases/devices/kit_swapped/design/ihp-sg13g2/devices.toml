# Device table that names sky130, placed in the ihp-sg13g2 folder

kit = "sky130"
