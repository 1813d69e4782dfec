* Levels above the listed cells
.include cells/glotch.spice
.include cells/biquad.spice
.include cells/pga_coarse.spice
.include cells/pga_fine.spice
