# Parameter sets that the on-grid test draws, fixed so that every run draws the same cells. The sizes are
# spread over each primitive's accepted range, and most are odd multiples of the 5 nm grid. A finger
# narrower than 0.3 um must lie on a 10 nm step, so those widths are even multiples.

[[mirror]]
dev = "sg13_lv_nmos"
w = 2
l = 1.005
ratio = "1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 2
l = 0.13
ratio = "1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 0.15
l = 0.13
ratio = "1:1"
dummies = 0

[[mirror]]
dev = "sg13_lv_nmos"
w = 1.005
l = 1.005
ratio = "1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_pmos"
w = 4
l = 3.605
ratio = "1:2"
dummies = 1

[[mirror]]
dev = "sg13_lv_pmos"
w = 10
l = 10
ratio = "1:1"
dummies = 8

[[mirror]]
dev = "sg13_lv_nmos"
w = 0.25
l = 0.135
ratio = "1:3"
dummies = 2

[[mirror]]
dev = "sg13_lv_pmos"
w = 0.305
l = 0.145
ratio = "2:1:1"
dummies = 0

[[mirror]]
dev = "sg13_lv_nmos"
w = 9.995
l = 9.995
ratio = "1:4"
dummies = 2

[[mirror]]
dev = "sg13_lv_pmos"
w = 3.335
l = 0.515
ratio = "1:1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 5.555
l = 2.345
ratio = "3:5"
dummies = 3

[[mirror]]
dev = "sg13_lv_pmos"
w = 0.755
l = 4.005
ratio = "1:7"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 7.125
l = 0.265
ratio = "2:3:4"
dummies = 2

[[mirror]]
dev = "sg13_lv_pmos"
w = 1.505
l = 1.505
ratio = "1:2:3:4"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 6.665
l = 6.665
ratio = "32:32"
dummies = 0

[[mirror]]
dev = "sg13_lv_pmos"
w = 0.985
l = 0.375
ratio = "1:1:1:1:1:1:1:1"
dummies = 4

[[mirror]]
dev = "sg13_lv_nmos"
w = 2.715
l = 8.885
ratio = "5:3"
dummies = 8

[[mirror]]
dev = "sg13_lv_pmos"
w = 8.005
l = 0.995
ratio = "1:10"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 0.455
l = 0.455
ratio = "1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_pmos"
w = 4.445
l = 2.005
ratio = "3:1"
dummies = 2

[[mirror]]
dev = "sg13_lv_nmos"
w = 1.115
l = 0.13
ratio = "4:4"
dummies = 1

[[mirror]]
dev = "sg13_lv_pmos"
w = 0.15
l = 10
ratio = "1:1"
dummies = 1

[[mirror]]
dev = "sg13_lv_nmos"
w = 10
l = 0.13
ratio = "1:2"
dummies = 1

[[mirror]]
dev = "sg13_lv_pmos"
w = 2.225
l = 7.775
ratio = "1:1:2"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 3.005
l = 0.515
fingers = 3
style = "abab"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 2.005
l = 2.005
fingers = 2
style = "quad"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 0.15
l = 0.13
fingers = 1
style = "abab"
dummies = 0

[[pair]]
dev = "sg13_lv_pmos"
w = 10
l = 10
fingers = 2
style = "abba"
dummies = 8

[[pair]]
dev = "sg13_lv_nmos"
w = 1.005
l = 1.005
fingers = 4
style = "abba"
dummies = 1

[[pair]]
dev = "sg13_lv_pmos"
w = 0.305
l = 0.135
fingers = 2
style = "quad"
dummies = 0

[[pair]]
dev = "sg13_lv_nmos"
w = 9.995
l = 9.995
fingers = 1
style = "abab"
dummies = 1

[[pair]]
dev = "sg13_lv_pmos"
w = 5.005
l = 0.265
fingers = 6
style = "abba"
dummies = 2

[[pair]]
dev = "sg13_lv_nmos"
w = 0.755
l = 3.335
fingers = 4
style = "quad"
dummies = 2

[[pair]]
dev = "sg13_lv_pmos"
w = 1.335
l = 1.335
fingers = 5
style = "abab"
dummies = 3

[[pair]]
dev = "sg13_lv_nmos"
w = 4.445
l = 0.145
fingers = 8
style = "quad"
dummies = 1

[[pair]]
dev = "sg13_lv_pmos"
w = 2.715
l = 6.665
fingers = 2
style = "abba"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 7.125
l = 0.375
fingers = 32
style = "abab"
dummies = 0

[[pair]]
dev = "sg13_lv_pmos"
w = 0.455
l = 0.995
fingers = 16
style = "abba"
dummies = 4

[[pair]]
dev = "sg13_lv_nmos"
w = 0.25
l = 8.885
fingers = 2
style = "quad"
dummies = 1

[[pair]]
dev = "sg13_lv_pmos"
w = 6.005
l = 2.345
fingers = 3
style = "abab"
dummies = 8

[[pair]]
dev = "sg13_lv_nmos"
w = 8.885
l = 0.13
fingers = 6
style = "quad"
dummies = 2

[[pair]]
dev = "sg13_lv_pmos"
w = 0.985
l = 4.005
fingers = 2
style = "abba"
dummies = 0

[[pair]]
dev = "sg13_lv_nmos"
w = 1.505
l = 0.505
fingers = 10
style = "abba"
dummies = 1

[[pair]]
dev = "sg13_lv_pmos"
w = 3.605
l = 3.605
fingers = 4
style = "quad"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 5.555
l = 1.115
fingers = 7
style = "abab"
dummies = 2

[[pair]]
dev = "sg13_lv_pmos"
w = 0.15
l = 0.13
fingers = 2
style = "quad"
dummies = 1

[[pair]]
dev = "sg13_lv_nmos"
w = 2.225
l = 7.775
fingers = 12
style = "quad"
dummies = 0

[[pair]]
dev = "sg13_lv_pmos"
w = 9.005
l = 0.755
fingers = 1
style = "abab"
dummies = 1

[[ring]]
net = "VSS"
box = [0, 0, 20.005, 15.005]
width = 1

[[ring]]
net = "VDD"
box = [0, 0, 20.005, 15.005]
width = 1

[[ring]]
net = "VSS"
box = [-3.005, -7.005, 12.345, 3.335]
width = 0.78

[[ring]]
net = "VDD"
box = [0.005, 0.005, 5.005, 5.005]
width = 1.005

[[ring]]
net = "VSS"
box = [0, 0, 1.005, 1.005]
width = 2.005

[[ring]]
net = "VSS"
box = [0, 0, 100.005, 50.005]
width = 3.335

[[ring]]
net = "VDD"
box = [-100.005, -100.005, 100.005, 100.005]
width = 9.995

[[ring]]
net = "VSS"
box = [10.005, 20.005, 30.015, 40.025]
width = 0.785

# The kit's DRC failed this ring on NWell and nBuLay notches in its hole, so such a box is now refused.
[[ring]]
net = "VDD"
box = [0, 0, 960, 0.505]
width = 1.505
refused = "side 0.505 um is below the 1.98 um that the hole of the ntap1 ring needs"

[[ring]]
net = "FOO"
tap = "ntap1"
box = [0, 0, 7.775, 3.335]
width = 1.115

[[ring]]
net = "VSS"
box = [-1000, -1000, -40.005, -40.005]
width = 10

[[ring]]
net = "VDD"
box = [0, 0, 33.335, 22.225]
width = 4.445

[[ring]]
net = "VDD"
box = [0, 0, 1.98, 2.005]
width = 1.005

# The kit's DRC failed this ring on the enclosed area of Activ and pSD in its hole, so such a box is now refused.
[[ring]]
net = "VSS"
box = [0, 0, 0.37, 0.375]
width = 0.785
refused = "the hole of the ptap1 ring is below the kit's smallest enclosed area"

[[ring]]
net = "VSS"
box = [0, 0, 0.56, 0.565]
width = 0.785

[[res]]
unit = "5k"
series = 4
w = 0.505

[[res]]
unit = "3.33k"
resistors = "2:3"
w = 1.005

[[res]]
unit = "5k"
series = 12
trim = 3
w = 2.005

[[res]]
unit = "1k"
series = 1
w = 0.5

[[res]]
unit = "7.5k"
series = 12
trim = 3
step = "0.5%"
w = 3.335

[[res]]
unit = "2k"
resistors = "1:2:3"
w = 9.995

[[cap]]
units = 9
unit = "41f"

[[cap]]
units = 16
unit = "48f"
ratio = "1:3"

[[cap]]
units = 25
unit = "83f"
ratio = "1:4"

[[cap]]
units = 4
unit = "20f"

[[npn]]
ratio = "1:8"
centroid = true
units = 4

[[npn]]
ratio = "1:5"
centroid = false

[[npn]]
ratio = "1:24"
centroid = true
