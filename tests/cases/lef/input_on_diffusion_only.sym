# an input pin with no gate on its net: ebret build stops, naming the cell and the pin
cell INPUT_ON_DIFFUSION_T
schematic input_on_diffusion_only.cdl
sites 4
nmos MN
pmos MP
pin A input m1 track 7 sites 0-1
pin B input m2 site 3 tracks 2-6
pin Y output m2 site 2 tracks 3-11
