# FILL_X4 sticks: no devices; rails, rings, NWell and pSD from the template.
cell FILL_X4
schematic FILL_X4.cdl
sites 4
