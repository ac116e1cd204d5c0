# fault cases for tests/test_selftest_faults.py, applied to fault_netlist.spice

[[fault]]
name = "m1_open"
kind = "catastrophic"
about = "M1 drain open"
edit = [{file = "fault_netlist.spice", element = "xm1", open = "mid"}]

[[fault]]
name = "m2_short"
kind = "catastrophic"
about = "M2 drain to source short"
edit = [{file = "fault_netlist.spice", element = "xm2", short = ["drain", "mid"]}]

[[fault]]
name = "m1_half"
kind = "parametric"
about = "M1 width halved"
edit = [{file = "fault_netlist.spice", element = "xm1", scale = {w = 0.5, nf = 0.5}}]

[[fault]]
name = "cdec_double"
kind = "parametric"
about = "every decoupling unit doubled"
edit = [{file = "fault_netlist.spice", element = "xcdec*", count = 2, scale = {w = 1.41421, l = 1.41421}}]

[[fault]]
name = "ld_q_half"
kind = "parametric"
about = "Ld's Q halved"
edit = [{file = "fault_netlist.spice", element = "xld", scale = {q = 0.5}}]

[[fault]]
name = "src_double"
kind = "parametric"
about = "src wire doubled"
edit = [{file = "fault_netlist.spice", element = "lsrc", scale = {value = 2}}]

[[fault]]
name = "rsense_half"
kind = "parametric"
about = "sense resistor found by its nodes, halved"
edit = [{file = "fault_netlist.spice", nodes = ["vddrf", "tank"], scale = {value = 0.5}}]

[[fault]]
name = "cb_open_by_nodes"
kind = "catastrophic"
about = "Cb found by its nodes and model, opened"
edit = [{file = "fault_netlist.spice", nodes = ["gin"], model = "sky130_fd_pr__cap_mim_m3_1", open = "gate"}]

[[fault]]
name = "ld_open"
kind = "catastrophic"
about = "a coil outside the kit, opened"
edit = [{file = "fault_netlist.spice", element = "xld", open = "drain"}]

[[fault]]
name = "src_set"
kind = "parametric"
about = "src wire written anew"
edit = [{file = "fault_netlist.spice", element = "lsrc", set = {value = "{2.3*lmm}"}}]

[[fault]]
name = "unknown_element"
kind = "catastrophic"
about = "an element that the netlist lacks"
edit = [{file = "fault_netlist.spice", element = "xm3", open = "drain"}]

[[fault]]
name = "missing_file"
kind = "catastrophic"
about = "a netlist that does not exist"
edit = [{file = "nothere.spice", element = "xm1", open = "mid"}]

[[fault]]
name = "wrong_terminal"
kind = "catastrophic"
about = "a short to a node that the element lacks"
edit = [{file = "fault_netlist.spice", element = "xcb", short = ["gin", "drain"]}]

[[fault]]
name = "odd_fingers"
kind = "parametric"
about = "a finger count that would not be whole"
edit = [{file = "fault_netlist.spice", element = "xm1", scale = {nf = 0.125}}]

[[fault]]
name = "bank_miscounted"
kind = "parametric"
about = "a bank of two named as three"
edit = [{file = "fault_netlist.spice", element = "xcdec*", count = 3, scale = {w = 2}}]
