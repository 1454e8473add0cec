# Misspelt pin of an off-path copy
input_capacitance = 3
end_load = 10
input_slew_ps = 40

[[stage]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
off_path_copies = [
  { cell = "sky130_fd_sc_hd__nand3_1", pin = "A", count = 2 },
  { cell = "sky130_fd_sc_hd__nand3_1", pins = "A", count = 1 },
]
