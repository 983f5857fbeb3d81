# FILL_X2 sticks: no devices; rails, rings, NWell and pSD from the template.
cell FILL_X2
schematic FILL_X2.cdl
sites 2
