# Loop targets without the strap of the switch bank

[bank]
fine_width_um = 1.3
