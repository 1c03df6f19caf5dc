* Tildo macro with its sequencer
.include ldo_cells.spice
.include ../../build/seq/tildo_seq.spice
.include ../../cells/tildo.spice
