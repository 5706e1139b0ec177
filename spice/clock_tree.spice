.subckt clock_tree VDDD VSS CLK CK0 CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30 CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 CK39 CK40 CK41 CK42 CK43 CK44 CK45 CK46 CK47 CK48 CK49 CK50 CK51 CK52 CK53 CK54 CK55 CK56 CK57 CK58 CK59 CK60 CK61 CK62 CK63 CK64 CK65 LEAF

* ROOT
CWCLK CLK VSS 10f $ estimated wire load, pin to root
XR0 VDDD VSS CLK TRUNK clock_inverter
XR1 VDDD VSS CLK TRUNK clock_inverter
XR2 VDDD VSS CLK TRUNK clock_inverter
XR3 VDDD VSS CLK TRUNK clock_inverter
XR4 VDDD VSS CLK TRUNK clock_inverter
XR5 VDDD VSS CLK TRUNK clock_inverter
XR6 VDDD VSS CLK TRUNK clock_inverter
XR7 VDDD VSS CLK TRUNK clock_inverter
CWTRUNK TRUNK VSS 20f $ estimated wire load, trunk to the three groups

* GROUPS
* Group 2 carries subarrays 6 and 7 and the LSB branch, two units short of the
* others, so two load-matching dummy units sit on it.
XG0_0 VDDD VSS TRUNK GROUP0 clock_inverter
XG0_1 VDDD VSS TRUNK GROUP0 clock_inverter
XG0_2 VDDD VSS TRUNK GROUP0 clock_inverter
XG0_3 VDDD VSS TRUNK GROUP0 clock_inverter
XG0_4 VDDD VSS TRUNK GROUP0 clock_inverter
XG0_5 VDDD VSS TRUNK GROUP0 clock_inverter
CWGROUP0 GROUP0 VSS 20f $ estimated wire load
XG1_0 VDDD VSS TRUNK GROUP1 clock_inverter
XG1_1 VDDD VSS TRUNK GROUP1 clock_inverter
XG1_2 VDDD VSS TRUNK GROUP1 clock_inverter
XG1_3 VDDD VSS TRUNK GROUP1 clock_inverter
XG1_4 VDDD VSS TRUNK GROUP1 clock_inverter
XG1_5 VDDD VSS TRUNK GROUP1 clock_inverter
CWGROUP1 GROUP1 VSS 20f $ estimated wire load
XG2_0 VDDD VSS TRUNK GROUP2 clock_inverter
XG2_1 VDDD VSS TRUNK GROUP2 clock_inverter
XG2_2 VDDD VSS TRUNK GROUP2 clock_inverter
XG2_3 VDDD VSS TRUNK GROUP2 clock_inverter
XG2_4 VDDD VSS TRUNK GROUP2 clock_inverter
XG2_5 VDDD VSS TRUNK GROUP2 clock_inverter
CWGROUP2 GROUP2 VSS 20f $ estimated wire load
XGDUMMY0 VDDD VSS GROUP2 GDUMMY0 clock_inverter
XGDUMMY1 VDDD VSS GROUP2 GDUMMY1 clock_inverter

* SUBARRAY BRANCHES
XB0_0 VDDD VSS GROUP0 BRANCH0 clock_inverter
XB0_1 VDDD VSS GROUP0 BRANCH0 clock_inverter
XB0_2 VDDD VSS GROUP0 BRANCH0 clock_inverter
XB0_3 VDDD VSS GROUP0 BRANCH0 clock_inverter
CWBRANCH0 BRANCH0 VSS 6f $ estimated wire load
XB1_0 VDDD VSS GROUP0 BRANCH1 clock_inverter
XB1_1 VDDD VSS GROUP0 BRANCH1 clock_inverter
XB1_2 VDDD VSS GROUP0 BRANCH1 clock_inverter
XB1_3 VDDD VSS GROUP0 BRANCH1 clock_inverter
CWBRANCH1 BRANCH1 VSS 6f $ estimated wire load
XB2_0 VDDD VSS GROUP0 BRANCH2 clock_inverter
XB2_1 VDDD VSS GROUP0 BRANCH2 clock_inverter
XB2_2 VDDD VSS GROUP0 BRANCH2 clock_inverter
XB2_3 VDDD VSS GROUP0 BRANCH2 clock_inverter
CWBRANCH2 BRANCH2 VSS 6f $ estimated wire load
XB3_0 VDDD VSS GROUP1 BRANCH3 clock_inverter
XB3_1 VDDD VSS GROUP1 BRANCH3 clock_inverter
XB3_2 VDDD VSS GROUP1 BRANCH3 clock_inverter
XB3_3 VDDD VSS GROUP1 BRANCH3 clock_inverter
CWBRANCH3 BRANCH3 VSS 6f $ estimated wire load
XB4_0 VDDD VSS GROUP1 BRANCH4 clock_inverter
XB4_1 VDDD VSS GROUP1 BRANCH4 clock_inverter
XB4_2 VDDD VSS GROUP1 BRANCH4 clock_inverter
XB4_3 VDDD VSS GROUP1 BRANCH4 clock_inverter
CWBRANCH4 BRANCH4 VSS 6f $ estimated wire load
XB5_0 VDDD VSS GROUP1 BRANCH5 clock_inverter
XB5_1 VDDD VSS GROUP1 BRANCH5 clock_inverter
XB5_2 VDDD VSS GROUP1 BRANCH5 clock_inverter
XB5_3 VDDD VSS GROUP1 BRANCH5 clock_inverter
CWBRANCH5 BRANCH5 VSS 6f $ estimated wire load
XB6_0 VDDD VSS GROUP2 BRANCH6 clock_inverter
XB6_1 VDDD VSS GROUP2 BRANCH6 clock_inverter
XB6_2 VDDD VSS GROUP2 BRANCH6 clock_inverter
XB6_3 VDDD VSS GROUP2 BRANCH6 clock_inverter
CWBRANCH6 BRANCH6 VSS 6f $ estimated wire load
XB7_0 VDDD VSS GROUP2 BRANCH7 clock_inverter
XB7_1 VDDD VSS GROUP2 BRANCH7 clock_inverter
XB7_2 VDDD VSS GROUP2 BRANCH7 clock_inverter
XB7_3 VDDD VSS GROUP2 BRANCH7 clock_inverter
CWBRANCH7 BRANCH7 VSS 6f $ estimated wire load

* LSB AND LEAF BRANCH
* Half the units of a subarray branch for half its loads (CK64, CK65 and two LEAF units).
XB8_0 VDDD VSS GROUP2 BRANCH8 clock_inverter
XB8_1 VDDD VSS GROUP2 BRANCH8 clock_inverter
CWBRANCH8 BRANCH8 VSS 3f $ estimated wire load

* LEAVES
XL0 VDDD VSS BRANCH0 CK0 clock_inverter
CWCK0 CK0 VSS 2f $ estimated wire load
XL1 VDDD VSS BRANCH0 CK1 clock_inverter
CWCK1 CK1 VSS 2f $ estimated wire load
XL2 VDDD VSS BRANCH0 CK2 clock_inverter
CWCK2 CK2 VSS 2f $ estimated wire load
XL3 VDDD VSS BRANCH0 CK3 clock_inverter
CWCK3 CK3 VSS 2f $ estimated wire load
XL4 VDDD VSS BRANCH0 CK4 clock_inverter
CWCK4 CK4 VSS 2f $ estimated wire load
XL5 VDDD VSS BRANCH0 CK5 clock_inverter
CWCK5 CK5 VSS 2f $ estimated wire load
XL6 VDDD VSS BRANCH0 CK6 clock_inverter
CWCK6 CK6 VSS 2f $ estimated wire load
XL7 VDDD VSS BRANCH0 CK7 clock_inverter
CWCK7 CK7 VSS 2f $ estimated wire load
XL8 VDDD VSS BRANCH1 CK8 clock_inverter
CWCK8 CK8 VSS 2f $ estimated wire load
XL9 VDDD VSS BRANCH1 CK9 clock_inverter
CWCK9 CK9 VSS 2f $ estimated wire load
XL10 VDDD VSS BRANCH1 CK10 clock_inverter
CWCK10 CK10 VSS 2f $ estimated wire load
XL11 VDDD VSS BRANCH1 CK11 clock_inverter
CWCK11 CK11 VSS 2f $ estimated wire load
XL12 VDDD VSS BRANCH1 CK12 clock_inverter
CWCK12 CK12 VSS 2f $ estimated wire load
XL13 VDDD VSS BRANCH1 CK13 clock_inverter
CWCK13 CK13 VSS 2f $ estimated wire load
XL14 VDDD VSS BRANCH1 CK14 clock_inverter
CWCK14 CK14 VSS 2f $ estimated wire load
XL15 VDDD VSS BRANCH1 CK15 clock_inverter
CWCK15 CK15 VSS 2f $ estimated wire load
XL16 VDDD VSS BRANCH2 CK16 clock_inverter
CWCK16 CK16 VSS 2f $ estimated wire load
XL17 VDDD VSS BRANCH2 CK17 clock_inverter
CWCK17 CK17 VSS 2f $ estimated wire load
XL18 VDDD VSS BRANCH2 CK18 clock_inverter
CWCK18 CK18 VSS 2f $ estimated wire load
XL19 VDDD VSS BRANCH2 CK19 clock_inverter
CWCK19 CK19 VSS 2f $ estimated wire load
XL20 VDDD VSS BRANCH2 CK20 clock_inverter
CWCK20 CK20 VSS 2f $ estimated wire load
XL21 VDDD VSS BRANCH2 CK21 clock_inverter
CWCK21 CK21 VSS 2f $ estimated wire load
XL22 VDDD VSS BRANCH2 CK22 clock_inverter
CWCK22 CK22 VSS 2f $ estimated wire load
XL23 VDDD VSS BRANCH2 CK23 clock_inverter
CWCK23 CK23 VSS 2f $ estimated wire load
XL24 VDDD VSS BRANCH3 CK24 clock_inverter
CWCK24 CK24 VSS 2f $ estimated wire load
XL25 VDDD VSS BRANCH3 CK25 clock_inverter
CWCK25 CK25 VSS 2f $ estimated wire load
XL26 VDDD VSS BRANCH3 CK26 clock_inverter
CWCK26 CK26 VSS 2f $ estimated wire load
XL27 VDDD VSS BRANCH3 CK27 clock_inverter
CWCK27 CK27 VSS 2f $ estimated wire load
XL28 VDDD VSS BRANCH3 CK28 clock_inverter
CWCK28 CK28 VSS 2f $ estimated wire load
XL29 VDDD VSS BRANCH3 CK29 clock_inverter
CWCK29 CK29 VSS 2f $ estimated wire load
XL30 VDDD VSS BRANCH3 CK30 clock_inverter
CWCK30 CK30 VSS 2f $ estimated wire load
XL31 VDDD VSS BRANCH3 CK31 clock_inverter
CWCK31 CK31 VSS 2f $ estimated wire load
XL32 VDDD VSS BRANCH4 CK32 clock_inverter
CWCK32 CK32 VSS 2f $ estimated wire load
XL33 VDDD VSS BRANCH4 CK33 clock_inverter
CWCK33 CK33 VSS 2f $ estimated wire load
XL34 VDDD VSS BRANCH4 CK34 clock_inverter
CWCK34 CK34 VSS 2f $ estimated wire load
XL35 VDDD VSS BRANCH4 CK35 clock_inverter
CWCK35 CK35 VSS 2f $ estimated wire load
XL36 VDDD VSS BRANCH4 CK36 clock_inverter
CWCK36 CK36 VSS 2f $ estimated wire load
XL37 VDDD VSS BRANCH4 CK37 clock_inverter
CWCK37 CK37 VSS 2f $ estimated wire load
XL38 VDDD VSS BRANCH4 CK38 clock_inverter
CWCK38 CK38 VSS 2f $ estimated wire load
XL39 VDDD VSS BRANCH4 CK39 clock_inverter
CWCK39 CK39 VSS 2f $ estimated wire load
XL40 VDDD VSS BRANCH5 CK40 clock_inverter
CWCK40 CK40 VSS 2f $ estimated wire load
XL41 VDDD VSS BRANCH5 CK41 clock_inverter
CWCK41 CK41 VSS 2f $ estimated wire load
XL42 VDDD VSS BRANCH5 CK42 clock_inverter
CWCK42 CK42 VSS 2f $ estimated wire load
XL43 VDDD VSS BRANCH5 CK43 clock_inverter
CWCK43 CK43 VSS 2f $ estimated wire load
XL44 VDDD VSS BRANCH5 CK44 clock_inverter
CWCK44 CK44 VSS 2f $ estimated wire load
XL45 VDDD VSS BRANCH5 CK45 clock_inverter
CWCK45 CK45 VSS 2f $ estimated wire load
XL46 VDDD VSS BRANCH5 CK46 clock_inverter
CWCK46 CK46 VSS 2f $ estimated wire load
XL47 VDDD VSS BRANCH5 CK47 clock_inverter
CWCK47 CK47 VSS 2f $ estimated wire load
XL48 VDDD VSS BRANCH6 CK48 clock_inverter
CWCK48 CK48 VSS 2f $ estimated wire load
XL49 VDDD VSS BRANCH6 CK49 clock_inverter
CWCK49 CK49 VSS 2f $ estimated wire load
XL50 VDDD VSS BRANCH6 CK50 clock_inverter
CWCK50 CK50 VSS 2f $ estimated wire load
XL51 VDDD VSS BRANCH6 CK51 clock_inverter
CWCK51 CK51 VSS 2f $ estimated wire load
XL52 VDDD VSS BRANCH6 CK52 clock_inverter
CWCK52 CK52 VSS 2f $ estimated wire load
XL53 VDDD VSS BRANCH6 CK53 clock_inverter
CWCK53 CK53 VSS 2f $ estimated wire load
XL54 VDDD VSS BRANCH6 CK54 clock_inverter
CWCK54 CK54 VSS 2f $ estimated wire load
XL55 VDDD VSS BRANCH6 CK55 clock_inverter
CWCK55 CK55 VSS 2f $ estimated wire load
XL56 VDDD VSS BRANCH7 CK56 clock_inverter
CWCK56 CK56 VSS 2f $ estimated wire load
XL57 VDDD VSS BRANCH7 CK57 clock_inverter
CWCK57 CK57 VSS 2f $ estimated wire load
XL58 VDDD VSS BRANCH7 CK58 clock_inverter
CWCK58 CK58 VSS 2f $ estimated wire load
XL59 VDDD VSS BRANCH7 CK59 clock_inverter
CWCK59 CK59 VSS 2f $ estimated wire load
XL60 VDDD VSS BRANCH7 CK60 clock_inverter
CWCK60 CK60 VSS 2f $ estimated wire load
XL61 VDDD VSS BRANCH7 CK61 clock_inverter
CWCK61 CK61 VSS 2f $ estimated wire load
XL62 VDDD VSS BRANCH7 CK62 clock_inverter
CWCK62 CK62 VSS 2f $ estimated wire load
XL63 VDDD VSS BRANCH7 CK63 clock_inverter
CWCK63 CK63 VSS 2f $ estimated wire load
XL64 VDDD VSS BRANCH8 CK64 clock_inverter
CWCK64 CK64 VSS 2f $ estimated wire load
XL65 VDDD VSS BRANCH8 CK65 clock_inverter
CWCK65 CK65 VSS 2f $ estimated wire load
XLEAF0 VDDD VSS BRANCH8 LEAF clock_inverter
XLEAF1 VDDD VSS BRANCH8 LEAF clock_inverter
CWLEAF LEAF VSS 10f $ estimated wire load, route to the encoder

.ends clock_tree
