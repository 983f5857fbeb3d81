# FILL_X1 sticks: no devices; rails, rings, NWell and pSD from the template.
cell FILL_X1
schematic FILL_X1.cdl
sites 1
