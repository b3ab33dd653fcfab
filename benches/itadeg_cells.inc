* itadeg cells for the benches
.include ../cells/itadeg.spice
.include ../cells/itadeg_core.spice
.include ../cells/itadeg_transfer.spice
.include ../cells/itadeg_cmfb.spice
.include ../cells/itadeg_output.spice
.include ../cells/itadeg_bias.spice
