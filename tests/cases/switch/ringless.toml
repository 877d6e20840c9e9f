# ringless sg13_hv_nmos switches that fail LU.b when drawn alone, judged as parts of a block

[[case]]
name = "switch_f14_w965_l600_s4_b290_noring"
fingers = 14
finger_width = 0.965
length = 0.6
strap_top = 4
bus_width = 0.29

[[case]]
name = "switch_f17_w300_l1520_s4_b390_noring"
fingers = 17
finger_width = 0.3
length = 1.52
strap_top = 4
bus_width = 0.39

[[case]]
name = "switch_f1_w3975_l600_s5_b3000_noring"
fingers = 1
finger_width = 3.975
length = 0.6
strap_top = 5
bus_width = 3.0

[[case]]
name = "switch_f7_w1245_l2010_b1675_noring"
fingers = 7
finger_width = 1.245
length = 2.01
strap_top = 3
bus_width = 1.675

[[case]]
name = "switch_f7_w865_l4025_b2130_noring"
fingers = 7
finger_width = 0.865
length = 4.025
strap_top = 3
bus_width = 2.13
