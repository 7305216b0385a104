# A list of cells that the file never closes

[[bench]]
name    = "bitline"
command = "tclsh benches/column.tcl bitline 2"
cell    = ["wakel_column16",
           "wakel_column16_mux4",
