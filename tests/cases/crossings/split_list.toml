# A bench whose cells run over three lines

[[bench]]
name    = "bitline"
command = "tclsh benches/column.tcl bitline 2"
cell    = ["wakel_column16",   # the 2:1 column
           "wakel_column16_mux4"]

[[spec]]
name   = "bitline_swing_all"
figure = "bitline.swing_mv"
min    = 150
