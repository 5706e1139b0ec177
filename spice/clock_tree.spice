* WIRE PLAN
* Routes below the array, estimated from the floorplan (lengths in um). The 66 switch cells
* sit in one row along the source matrix's lower edge at a 10 um pitch, and every driver sits
* directly below its own cell, so the row of drivers is 660 um long. Each eighth of the row
* (80 um, one unit of every subarray) has its own clock branch, and the half and quarter
* cells in the middle of the row have the LSB branch. The tree is two rows below the
* drivers: each leaf under its driver, each branch driver under the middle of its eighth,
* the group drivers under eighths 1, 3/4 (the row's centre) and 6, the root under the centre,
* and the encoder below the tree.
* met2 runs are 0.14 um wide and met3 runs 0.3 um. Their resistance comes from the kit's
* rm2 and rm3, so it follows the corner.
.param wire_cap = 0.13f               $ per um, fringe included
.param wire_clk = 200                 $ CLK pin past the encoder up to the root, met3
.param wire_trunk = 210               $ root to group 0, and root to group 2, met3
.param wire_trunk_tap = 10            $ root to group 1, met3
.param wire_group_riser = 10          $ group driver up to its spine, met3
.param wire_group_arm = 80            $ spine from a group driver to an outer branch driver, met3
.param wire_branch_riser = 15         $ branch driver up to its spine, met3
.param wire_branch_half = 35          $ half a branch's spine over its eighth, four leaves, met3
.param wire_branch_half_lsb = 5       $ half the LSB spine, one leaf, met3
.param wire_leaf = 15                 $ leaf inverter to its driver's CK pin, met2
.param wire_leaf_out = 100            $ LEAF inverters down to the encoder's clock pin, met2
.param wire_d = 100                   $ encoder output up past the tree to a driver's D pin, met2
.param wire_gate = 10                 $ driver output straight up to its switch cell's pin, met2

.subckt wire_met2 A B VSS length=1
R1 A B {rm2 * length / 0.14}
C1 A VSS {wire_cap * length / 2}
C2 B VSS {wire_cap * length / 2}
.ends wire_met2

.subckt wire_met3 A B VSS length=1
R1 A B {rm3 * length / 0.3}
C1 A VSS {wire_cap * length / 2}
C2 B VSS {wire_cap * length / 2}
.ends wire_met3

.subckt clock_tree VDDD VSS CLK CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30 CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 CK39 CK40 CK41 CK42 CK43 CK44 CK45 CK46 CK47 CK48 CK49 CK50 CK51 CK52 CK53 CK54 CK55 CK56 CK57 CK58 CK59 CK60 CK61 CK62 CK63 CK64 CK65 LEAF

* ROOT
XWCLK0 CLK CLKMID VSS wire_met3 length={wire_clk/2}
XWCLK1 CLKMID ROOT VSS wire_met3 length={wire_clk/2}
XR0 VDDD VSS ROOT TRUNK clock_inverter
XR1 VDDD VSS ROOT TRUNK clock_inverter
XR2 VDDD VSS ROOT TRUNK clock_inverter
XR3 VDDD VSS ROOT TRUNK clock_inverter
XR4 VDDD VSS ROOT TRUNK clock_inverter
XR5 VDDD VSS ROOT TRUNK clock_inverter
XR6 VDDD VSS ROOT TRUNK clock_inverter
XR7 VDDD VSS ROOT TRUNK clock_inverter

* TRUNK
* The root sits under the row's centre, halfway between the outer group drivers.
XWTRUNKL0 TRUNK TRUNKL1 VSS wire_met3 length={wire_trunk/2}
XWTRUNKL1 TRUNKL1 TRUNK0 VSS wire_met3 length={wire_trunk/2}
XWTRUNKC TRUNK TRUNK1 VSS wire_met3 length={wire_trunk_tap}
XWTRUNKR0 TRUNK TRUNKR1 VSS wire_met3 length={wire_trunk/2}
XWTRUNKR1 TRUNKR1 TRUNK2 VSS wire_met3 length={wire_trunk/2}

* GROUPS
* Group 1 carries the branches of eighths 3 and 4 and the LSB branch, two units short of
* the others, so two load-matching dummy units sit on it. Its arms to the eighths beside
* the centre are 50 um direct and detoured to the length of the other arms, because a
* shorter arm on one group made its branches switch early.
XG0_0 VDDD VSS TRUNK0 GROUP0 clock_inverter
XG0_1 VDDD VSS TRUNK0 GROUP0 clock_inverter
XG0_2 VDDD VSS TRUNK0 GROUP0 clock_inverter
XG0_3 VDDD VSS TRUNK0 GROUP0 clock_inverter
XG0_4 VDDD VSS TRUNK0 GROUP0 clock_inverter
XG0_5 VDDD VSS TRUNK0 GROUP0 clock_inverter
XWGROUP0 GROUP0 GROUP0C VSS wire_met3 length={wire_group_riser}
XWGROUP0L GROUP0C GROUP0L VSS wire_met3 length={wire_group_arm}
XWGROUP0R GROUP0C GROUP0R VSS wire_met3 length={wire_group_arm}
XG1_0 VDDD VSS TRUNK1 GROUP1 clock_inverter
XG1_1 VDDD VSS TRUNK1 GROUP1 clock_inverter
XG1_2 VDDD VSS TRUNK1 GROUP1 clock_inverter
XG1_3 VDDD VSS TRUNK1 GROUP1 clock_inverter
XG1_4 VDDD VSS TRUNK1 GROUP1 clock_inverter
XG1_5 VDDD VSS TRUNK1 GROUP1 clock_inverter
XWGROUP1 GROUP1 GROUP1C VSS wire_met3 length={wire_group_riser}
XWGROUP1L GROUP1C GROUP1L VSS wire_met3 length={wire_group_arm}
XWGROUP1R GROUP1C GROUP1R VSS wire_met3 length={wire_group_arm}
XG2_0 VDDD VSS TRUNK2 GROUP2 clock_inverter
XG2_1 VDDD VSS TRUNK2 GROUP2 clock_inverter
XG2_2 VDDD VSS TRUNK2 GROUP2 clock_inverter
XG2_3 VDDD VSS TRUNK2 GROUP2 clock_inverter
XG2_4 VDDD VSS TRUNK2 GROUP2 clock_inverter
XG2_5 VDDD VSS TRUNK2 GROUP2 clock_inverter
XWGROUP2 GROUP2 GROUP2C VSS wire_met3 length={wire_group_riser}
XWGROUP2L GROUP2C GROUP2L VSS wire_met3 length={wire_group_arm}
XWGROUP2R GROUP2C GROUP2R VSS wire_met3 length={wire_group_arm}
XGDUMMY0 VDDD VSS GROUP1 GDUMMY0 clock_inverter
XGDUMMY1 VDDD VSS GROUP1 GDUMMY1 clock_inverter

* BRANCHES
* Branch b serves the eight drivers of eighth b of the row, its driver under the middle of
* them, and the leaves tap the ends of its spine. The spine's own RC is under 0.1 ps.
XB0_0 VDDD VSS GROUP0L BRANCH0 clock_inverter
XB0_1 VDDD VSS GROUP0L BRANCH0 clock_inverter
XB0_2 VDDD VSS GROUP0L BRANCH0 clock_inverter
XB0_3 VDDD VSS GROUP0L BRANCH0 clock_inverter
XWBRANCH0 BRANCH0 BRANCH0C VSS wire_met3 length={wire_branch_riser}
XWBRANCH0L BRANCH0C BRANCH0L VSS wire_met3 length={wire_branch_half}
XWBRANCH0R BRANCH0C BRANCH0R VSS wire_met3 length={wire_branch_half}
XB1_0 VDDD VSS GROUP0C BRANCH1 clock_inverter
XB1_1 VDDD VSS GROUP0C BRANCH1 clock_inverter
XB1_2 VDDD VSS GROUP0C BRANCH1 clock_inverter
XB1_3 VDDD VSS GROUP0C BRANCH1 clock_inverter
XWBRANCH1 BRANCH1 BRANCH1C VSS wire_met3 length={wire_branch_riser}
XWBRANCH1L BRANCH1C BRANCH1L VSS wire_met3 length={wire_branch_half}
XWBRANCH1R BRANCH1C BRANCH1R VSS wire_met3 length={wire_branch_half}
XB2_0 VDDD VSS GROUP0R BRANCH2 clock_inverter
XB2_1 VDDD VSS GROUP0R BRANCH2 clock_inverter
XB2_2 VDDD VSS GROUP0R BRANCH2 clock_inverter
XB2_3 VDDD VSS GROUP0R BRANCH2 clock_inverter
XWBRANCH2 BRANCH2 BRANCH2C VSS wire_met3 length={wire_branch_riser}
XWBRANCH2L BRANCH2C BRANCH2L VSS wire_met3 length={wire_branch_half}
XWBRANCH2R BRANCH2C BRANCH2R VSS wire_met3 length={wire_branch_half}
XB3_0 VDDD VSS GROUP1L BRANCH3 clock_inverter
XB3_1 VDDD VSS GROUP1L BRANCH3 clock_inverter
XB3_2 VDDD VSS GROUP1L BRANCH3 clock_inverter
XB3_3 VDDD VSS GROUP1L BRANCH3 clock_inverter
XWBRANCH3 BRANCH3 BRANCH3C VSS wire_met3 length={wire_branch_riser}
XWBRANCH3L BRANCH3C BRANCH3L VSS wire_met3 length={wire_branch_half}
XWBRANCH3R BRANCH3C BRANCH3R VSS wire_met3 length={wire_branch_half}
XB4_0 VDDD VSS GROUP1R BRANCH4 clock_inverter
XB4_1 VDDD VSS GROUP1R BRANCH4 clock_inverter
XB4_2 VDDD VSS GROUP1R BRANCH4 clock_inverter
XB4_3 VDDD VSS GROUP1R BRANCH4 clock_inverter
XWBRANCH4 BRANCH4 BRANCH4C VSS wire_met3 length={wire_branch_riser}
XWBRANCH4L BRANCH4C BRANCH4L VSS wire_met3 length={wire_branch_half}
XWBRANCH4R BRANCH4C BRANCH4R VSS wire_met3 length={wire_branch_half}
XB5_0 VDDD VSS GROUP2L BRANCH5 clock_inverter
XB5_1 VDDD VSS GROUP2L BRANCH5 clock_inverter
XB5_2 VDDD VSS GROUP2L BRANCH5 clock_inverter
XB5_3 VDDD VSS GROUP2L BRANCH5 clock_inverter
XWBRANCH5 BRANCH5 BRANCH5C VSS wire_met3 length={wire_branch_riser}
XWBRANCH5L BRANCH5C BRANCH5L VSS wire_met3 length={wire_branch_half}
XWBRANCH5R BRANCH5C BRANCH5R VSS wire_met3 length={wire_branch_half}
XB6_0 VDDD VSS GROUP2C BRANCH6 clock_inverter
XB6_1 VDDD VSS GROUP2C BRANCH6 clock_inverter
XB6_2 VDDD VSS GROUP2C BRANCH6 clock_inverter
XB6_3 VDDD VSS GROUP2C BRANCH6 clock_inverter
XWBRANCH6 BRANCH6 BRANCH6C VSS wire_met3 length={wire_branch_riser}
XWBRANCH6L BRANCH6C BRANCH6L VSS wire_met3 length={wire_branch_half}
XWBRANCH6R BRANCH6C BRANCH6R VSS wire_met3 length={wire_branch_half}
XB7_0 VDDD VSS GROUP2R BRANCH7 clock_inverter
XB7_1 VDDD VSS GROUP2R BRANCH7 clock_inverter
XB7_2 VDDD VSS GROUP2R BRANCH7 clock_inverter
XB7_3 VDDD VSS GROUP2R BRANCH7 clock_inverter
XWBRANCH7 BRANCH7 BRANCH7C VSS wire_met3 length={wire_branch_riser}
XWBRANCH7L BRANCH7C BRANCH7L VSS wire_met3 length={wire_branch_half}
XWBRANCH7R BRANCH7C BRANCH7R VSS wire_met3 length={wire_branch_half}

* LSB AND LEAF BRANCH
* Half the units of a branch for half its loads (CK64, CK65 and two LEAF units).
XB8_0 VDDD VSS GROUP1C BRANCH8 clock_inverter
XB8_1 VDDD VSS GROUP1C BRANCH8 clock_inverter
XWBRANCH8 BRANCH8 BRANCH8C VSS wire_met3 length={wire_branch_riser}
XWBRANCH8L BRANCH8C BRANCH8L VSS wire_met3 length={wire_branch_half_lsb}
XWBRANCH8R BRANCH8C BRANCH8R VSS wire_met3 length={wire_branch_half_lsb}

* LEAVES
XL0 VDDD VSS BRANCH0L CKL0 clock_inverter
XWCK0 CKL0 CK0 VSS wire_met2 length={wire_leaf}
XL1 VDDD VSS BRANCH0L CKL1 clock_inverter
XWCK1 CKL1 CK1 VSS wire_met2 length={wire_leaf}
XL2 VDDD VSS BRANCH0L CKL2 clock_inverter
XWCK2 CKL2 CK2 VSS wire_met2 length={wire_leaf}
XL3 VDDD VSS BRANCH0L CKL3 clock_inverter
XWCK3 CKL3 CK3 VSS wire_met2 length={wire_leaf}
XL4 VDDD VSS BRANCH0R CKL4 clock_inverter
XWCK4 CKL4 CK4 VSS wire_met2 length={wire_leaf}
XL5 VDDD VSS BRANCH0R CKL5 clock_inverter
XWCK5 CKL5 CK5 VSS wire_met2 length={wire_leaf}
XL6 VDDD VSS BRANCH0R CKL6 clock_inverter
XWCK6 CKL6 CK6 VSS wire_met2 length={wire_leaf}
XL7 VDDD VSS BRANCH0R CKL7 clock_inverter
XWCK7 CKL7 CK7 VSS wire_met2 length={wire_leaf}
XL8 VDDD VSS BRANCH1L CKL8 clock_inverter
XWCK8 CKL8 CK8 VSS wire_met2 length={wire_leaf}
XL9 VDDD VSS BRANCH1L CKL9 clock_inverter
XWCK9 CKL9 CK9 VSS wire_met2 length={wire_leaf}
XL10 VDDD VSS BRANCH1L CKL10 clock_inverter
XWCK10 CKL10 CK10 VSS wire_met2 length={wire_leaf}
XL11 VDDD VSS BRANCH1L CKL11 clock_inverter
XWCK11 CKL11 CK11 VSS wire_met2 length={wire_leaf}
XL12 VDDD VSS BRANCH1R CKL12 clock_inverter
XWCK12 CKL12 CK12 VSS wire_met2 length={wire_leaf}
XL13 VDDD VSS BRANCH1R CKL13 clock_inverter
XWCK13 CKL13 CK13 VSS wire_met2 length={wire_leaf}
XL14 VDDD VSS BRANCH1R CKL14 clock_inverter
XWCK14 CKL14 CK14 VSS wire_met2 length={wire_leaf}
XL15 VDDD VSS BRANCH1R CKL15 clock_inverter
XWCK15 CKL15 CK15 VSS wire_met2 length={wire_leaf}
XL16 VDDD VSS BRANCH2L CKL16 clock_inverter
XWCK16 CKL16 CK16 VSS wire_met2 length={wire_leaf}
XL17 VDDD VSS BRANCH2L CKL17 clock_inverter
XWCK17 CKL17 CK17 VSS wire_met2 length={wire_leaf}
XL18 VDDD VSS BRANCH2L CKL18 clock_inverter
XWCK18 CKL18 CK18 VSS wire_met2 length={wire_leaf}
XL19 VDDD VSS BRANCH2L CKL19 clock_inverter
XWCK19 CKL19 CK19 VSS wire_met2 length={wire_leaf}
XL20 VDDD VSS BRANCH2R CKL20 clock_inverter
XWCK20 CKL20 CK20 VSS wire_met2 length={wire_leaf}
XL21 VDDD VSS BRANCH2R CKL21 clock_inverter
XWCK21 CKL21 CK21 VSS wire_met2 length={wire_leaf}
XL22 VDDD VSS BRANCH2R CKL22 clock_inverter
XWCK22 CKL22 CK22 VSS wire_met2 length={wire_leaf}
XL23 VDDD VSS BRANCH2R CKL23 clock_inverter
XWCK23 CKL23 CK23 VSS wire_met2 length={wire_leaf}
XL24 VDDD VSS BRANCH3L CKL24 clock_inverter
XWCK24 CKL24 CK24 VSS wire_met2 length={wire_leaf}
XL25 VDDD VSS BRANCH3L CKL25 clock_inverter
XWCK25 CKL25 CK25 VSS wire_met2 length={wire_leaf}
XL26 VDDD VSS BRANCH3L CKL26 clock_inverter
XWCK26 CKL26 CK26 VSS wire_met2 length={wire_leaf}
XL27 VDDD VSS BRANCH3L CKL27 clock_inverter
XWCK27 CKL27 CK27 VSS wire_met2 length={wire_leaf}
XL28 VDDD VSS BRANCH3R CKL28 clock_inverter
XWCK28 CKL28 CK28 VSS wire_met2 length={wire_leaf}
XL29 VDDD VSS BRANCH3R CKL29 clock_inverter
XWCK29 CKL29 CK29 VSS wire_met2 length={wire_leaf}
XL30 VDDD VSS BRANCH3R CKL30 clock_inverter
XWCK30 CKL30 CK30 VSS wire_met2 length={wire_leaf}
XL31 VDDD VSS BRANCH3R CKL31 clock_inverter
XWCK31 CKL31 CK31 VSS wire_met2 length={wire_leaf}
XL32 VDDD VSS BRANCH4L CKL32 clock_inverter
XWCK32 CKL32 CK32 VSS wire_met2 length={wire_leaf}
XL33 VDDD VSS BRANCH4L CKL33 clock_inverter
XWCK33 CKL33 CK33 VSS wire_met2 length={wire_leaf}
XL34 VDDD VSS BRANCH4L CKL34 clock_inverter
XWCK34 CKL34 CK34 VSS wire_met2 length={wire_leaf}
XL35 VDDD VSS BRANCH4L CKL35 clock_inverter
XWCK35 CKL35 CK35 VSS wire_met2 length={wire_leaf}
XL36 VDDD VSS BRANCH4R CKL36 clock_inverter
XWCK36 CKL36 CK36 VSS wire_met2 length={wire_leaf}
XL37 VDDD VSS BRANCH4R CKL37 clock_inverter
XWCK37 CKL37 CK37 VSS wire_met2 length={wire_leaf}
XL38 VDDD VSS BRANCH4R CKL38 clock_inverter
XWCK38 CKL38 CK38 VSS wire_met2 length={wire_leaf}
XL39 VDDD VSS BRANCH4R CKL39 clock_inverter
XWCK39 CKL39 CK39 VSS wire_met2 length={wire_leaf}
XL40 VDDD VSS BRANCH5L CKL40 clock_inverter
XWCK40 CKL40 CK40 VSS wire_met2 length={wire_leaf}
XL41 VDDD VSS BRANCH5L CKL41 clock_inverter
XWCK41 CKL41 CK41 VSS wire_met2 length={wire_leaf}
XL42 VDDD VSS BRANCH5L CKL42 clock_inverter
XWCK42 CKL42 CK42 VSS wire_met2 length={wire_leaf}
XL43 VDDD VSS BRANCH5L CKL43 clock_inverter
XWCK43 CKL43 CK43 VSS wire_met2 length={wire_leaf}
XL44 VDDD VSS BRANCH5R CKL44 clock_inverter
XWCK44 CKL44 CK44 VSS wire_met2 length={wire_leaf}
XL45 VDDD VSS BRANCH5R CKL45 clock_inverter
XWCK45 CKL45 CK45 VSS wire_met2 length={wire_leaf}
XL46 VDDD VSS BRANCH5R CKL46 clock_inverter
XWCK46 CKL46 CK46 VSS wire_met2 length={wire_leaf}
XL47 VDDD VSS BRANCH5R CKL47 clock_inverter
XWCK47 CKL47 CK47 VSS wire_met2 length={wire_leaf}
XL48 VDDD VSS BRANCH6L CKL48 clock_inverter
XWCK48 CKL48 CK48 VSS wire_met2 length={wire_leaf}
XL49 VDDD VSS BRANCH6L CKL49 clock_inverter
XWCK49 CKL49 CK49 VSS wire_met2 length={wire_leaf}
XL50 VDDD VSS BRANCH6L CKL50 clock_inverter
XWCK50 CKL50 CK50 VSS wire_met2 length={wire_leaf}
XL51 VDDD VSS BRANCH6L CKL51 clock_inverter
XWCK51 CKL51 CK51 VSS wire_met2 length={wire_leaf}
XL52 VDDD VSS BRANCH6R CKL52 clock_inverter
XWCK52 CKL52 CK52 VSS wire_met2 length={wire_leaf}
XL53 VDDD VSS BRANCH6R CKL53 clock_inverter
XWCK53 CKL53 CK53 VSS wire_met2 length={wire_leaf}
XL54 VDDD VSS BRANCH6R CKL54 clock_inverter
XWCK54 CKL54 CK54 VSS wire_met2 length={wire_leaf}
XL55 VDDD VSS BRANCH6R CKL55 clock_inverter
XWCK55 CKL55 CK55 VSS wire_met2 length={wire_leaf}
XL56 VDDD VSS BRANCH7L CKL56 clock_inverter
XWCK56 CKL56 CK56 VSS wire_met2 length={wire_leaf}
XL57 VDDD VSS BRANCH7L CKL57 clock_inverter
XWCK57 CKL57 CK57 VSS wire_met2 length={wire_leaf}
XL58 VDDD VSS BRANCH7L CKL58 clock_inverter
XWCK58 CKL58 CK58 VSS wire_met2 length={wire_leaf}
XL59 VDDD VSS BRANCH7L CKL59 clock_inverter
XWCK59 CKL59 CK59 VSS wire_met2 length={wire_leaf}
XL60 VDDD VSS BRANCH7R CKL60 clock_inverter
XWCK60 CKL60 CK60 VSS wire_met2 length={wire_leaf}
XL61 VDDD VSS BRANCH7R CKL61 clock_inverter
XWCK61 CKL61 CK61 VSS wire_met2 length={wire_leaf}
XL62 VDDD VSS BRANCH7R CKL62 clock_inverter
XWCK62 CKL62 CK62 VSS wire_met2 length={wire_leaf}
XL63 VDDD VSS BRANCH7R CKL63 clock_inverter
XWCK63 CKL63 CK63 VSS wire_met2 length={wire_leaf}
XL64 VDDD VSS BRANCH8L CKL64 clock_inverter
XWCK64 CKL64 CK64 VSS wire_met2 length={wire_leaf}
XL65 VDDD VSS BRANCH8R CKL65 clock_inverter
XWCK65 CKL65 CK65 VSS wire_met2 length={wire_leaf}
XLEAF0 VDDD VSS BRANCH8C LEAFL clock_inverter
XLEAF1 VDDD VSS BRANCH8C LEAFL clock_inverter
XWLEAF LEAFL LEAF VSS wire_met2 length={wire_leaf_out}

.ends clock_tree
