.subckt frozen_decoder VDDD CODE PTR SEL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40
+ D41 D42 D43 D44 D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64
+ D65

* CODE, PTR and SEL are bench voltages equal to their numbers. SEL below -0.5 gives the
* frozen mapping of CODE at pointer PTR, SEL = i turns control i on alone.
.func msb(c) {floor((c + 0.01) / 32)}
.func ulsb(c) {floor((c + 0.01) / 4) - 8 * floor((c + 0.01) / 32)}
.func ring(s, p) {(s - p + 7) - 8 * floor((s - p + 7.01) / 8)}
.func unit(s, k, c, p) {abs(s - p) < 0.5 ? (k < ulsb(c) - 0.5 ? 1 : 0) : (ring(s, p) < msb(c) - 0.5 ? 1 : 0)}
.func pick(i, c, p, sel, frozen) {sel < -0.5 ? frozen : (abs(sel - i) < 0.5 ? 1 : 0)}

* MSB AND ULSB UNITS
bd0 n0 0 v = v(VDDD) * pick(0, v(CODE), v(PTR), v(SEL), unit(0, 0, v(CODE), v(PTR)))
bd1 n1 0 v = v(VDDD) * pick(1, v(CODE), v(PTR), v(SEL), unit(0, 1, v(CODE), v(PTR)))
bd2 n2 0 v = v(VDDD) * pick(2, v(CODE), v(PTR), v(SEL), unit(0, 2, v(CODE), v(PTR)))
bd3 n3 0 v = v(VDDD) * pick(3, v(CODE), v(PTR), v(SEL), unit(0, 3, v(CODE), v(PTR)))
bd4 n4 0 v = v(VDDD) * pick(4, v(CODE), v(PTR), v(SEL), unit(0, 4, v(CODE), v(PTR)))
bd5 n5 0 v = v(VDDD) * pick(5, v(CODE), v(PTR), v(SEL), unit(0, 5, v(CODE), v(PTR)))
bd6 n6 0 v = v(VDDD) * pick(6, v(CODE), v(PTR), v(SEL), unit(0, 6, v(CODE), v(PTR)))
bd7 n7 0 v = v(VDDD) * pick(7, v(CODE), v(PTR), v(SEL), unit(0, 7, v(CODE), v(PTR)))
bd8 n8 0 v = v(VDDD) * pick(8, v(CODE), v(PTR), v(SEL), unit(1, 0, v(CODE), v(PTR)))
bd9 n9 0 v = v(VDDD) * pick(9, v(CODE), v(PTR), v(SEL), unit(1, 1, v(CODE), v(PTR)))
bd10 n10 0 v = v(VDDD) * pick(10, v(CODE), v(PTR), v(SEL), unit(1, 2, v(CODE), v(PTR)))
bd11 n11 0 v = v(VDDD) * pick(11, v(CODE), v(PTR), v(SEL), unit(1, 3, v(CODE), v(PTR)))
bd12 n12 0 v = v(VDDD) * pick(12, v(CODE), v(PTR), v(SEL), unit(1, 4, v(CODE), v(PTR)))
bd13 n13 0 v = v(VDDD) * pick(13, v(CODE), v(PTR), v(SEL), unit(1, 5, v(CODE), v(PTR)))
bd14 n14 0 v = v(VDDD) * pick(14, v(CODE), v(PTR), v(SEL), unit(1, 6, v(CODE), v(PTR)))
bd15 n15 0 v = v(VDDD) * pick(15, v(CODE), v(PTR), v(SEL), unit(1, 7, v(CODE), v(PTR)))
bd16 n16 0 v = v(VDDD) * pick(16, v(CODE), v(PTR), v(SEL), unit(2, 0, v(CODE), v(PTR)))
bd17 n17 0 v = v(VDDD) * pick(17, v(CODE), v(PTR), v(SEL), unit(2, 1, v(CODE), v(PTR)))
bd18 n18 0 v = v(VDDD) * pick(18, v(CODE), v(PTR), v(SEL), unit(2, 2, v(CODE), v(PTR)))
bd19 n19 0 v = v(VDDD) * pick(19, v(CODE), v(PTR), v(SEL), unit(2, 3, v(CODE), v(PTR)))
bd20 n20 0 v = v(VDDD) * pick(20, v(CODE), v(PTR), v(SEL), unit(2, 4, v(CODE), v(PTR)))
bd21 n21 0 v = v(VDDD) * pick(21, v(CODE), v(PTR), v(SEL), unit(2, 5, v(CODE), v(PTR)))
bd22 n22 0 v = v(VDDD) * pick(22, v(CODE), v(PTR), v(SEL), unit(2, 6, v(CODE), v(PTR)))
bd23 n23 0 v = v(VDDD) * pick(23, v(CODE), v(PTR), v(SEL), unit(2, 7, v(CODE), v(PTR)))
bd24 n24 0 v = v(VDDD) * pick(24, v(CODE), v(PTR), v(SEL), unit(3, 0, v(CODE), v(PTR)))
bd25 n25 0 v = v(VDDD) * pick(25, v(CODE), v(PTR), v(SEL), unit(3, 1, v(CODE), v(PTR)))
bd26 n26 0 v = v(VDDD) * pick(26, v(CODE), v(PTR), v(SEL), unit(3, 2, v(CODE), v(PTR)))
bd27 n27 0 v = v(VDDD) * pick(27, v(CODE), v(PTR), v(SEL), unit(3, 3, v(CODE), v(PTR)))
bd28 n28 0 v = v(VDDD) * pick(28, v(CODE), v(PTR), v(SEL), unit(3, 4, v(CODE), v(PTR)))
bd29 n29 0 v = v(VDDD) * pick(29, v(CODE), v(PTR), v(SEL), unit(3, 5, v(CODE), v(PTR)))
bd30 n30 0 v = v(VDDD) * pick(30, v(CODE), v(PTR), v(SEL), unit(3, 6, v(CODE), v(PTR)))
bd31 n31 0 v = v(VDDD) * pick(31, v(CODE), v(PTR), v(SEL), unit(3, 7, v(CODE), v(PTR)))
bd32 n32 0 v = v(VDDD) * pick(32, v(CODE), v(PTR), v(SEL), unit(4, 0, v(CODE), v(PTR)))
bd33 n33 0 v = v(VDDD) * pick(33, v(CODE), v(PTR), v(SEL), unit(4, 1, v(CODE), v(PTR)))
bd34 n34 0 v = v(VDDD) * pick(34, v(CODE), v(PTR), v(SEL), unit(4, 2, v(CODE), v(PTR)))
bd35 n35 0 v = v(VDDD) * pick(35, v(CODE), v(PTR), v(SEL), unit(4, 3, v(CODE), v(PTR)))
bd36 n36 0 v = v(VDDD) * pick(36, v(CODE), v(PTR), v(SEL), unit(4, 4, v(CODE), v(PTR)))
bd37 n37 0 v = v(VDDD) * pick(37, v(CODE), v(PTR), v(SEL), unit(4, 5, v(CODE), v(PTR)))
bd38 n38 0 v = v(VDDD) * pick(38, v(CODE), v(PTR), v(SEL), unit(4, 6, v(CODE), v(PTR)))
bd39 n39 0 v = v(VDDD) * pick(39, v(CODE), v(PTR), v(SEL), unit(4, 7, v(CODE), v(PTR)))
bd40 n40 0 v = v(VDDD) * pick(40, v(CODE), v(PTR), v(SEL), unit(5, 0, v(CODE), v(PTR)))
bd41 n41 0 v = v(VDDD) * pick(41, v(CODE), v(PTR), v(SEL), unit(5, 1, v(CODE), v(PTR)))
bd42 n42 0 v = v(VDDD) * pick(42, v(CODE), v(PTR), v(SEL), unit(5, 2, v(CODE), v(PTR)))
bd43 n43 0 v = v(VDDD) * pick(43, v(CODE), v(PTR), v(SEL), unit(5, 3, v(CODE), v(PTR)))
bd44 n44 0 v = v(VDDD) * pick(44, v(CODE), v(PTR), v(SEL), unit(5, 4, v(CODE), v(PTR)))
bd45 n45 0 v = v(VDDD) * pick(45, v(CODE), v(PTR), v(SEL), unit(5, 5, v(CODE), v(PTR)))
bd46 n46 0 v = v(VDDD) * pick(46, v(CODE), v(PTR), v(SEL), unit(5, 6, v(CODE), v(PTR)))
bd47 n47 0 v = v(VDDD) * pick(47, v(CODE), v(PTR), v(SEL), unit(5, 7, v(CODE), v(PTR)))
bd48 n48 0 v = v(VDDD) * pick(48, v(CODE), v(PTR), v(SEL), unit(6, 0, v(CODE), v(PTR)))
bd49 n49 0 v = v(VDDD) * pick(49, v(CODE), v(PTR), v(SEL), unit(6, 1, v(CODE), v(PTR)))
bd50 n50 0 v = v(VDDD) * pick(50, v(CODE), v(PTR), v(SEL), unit(6, 2, v(CODE), v(PTR)))
bd51 n51 0 v = v(VDDD) * pick(51, v(CODE), v(PTR), v(SEL), unit(6, 3, v(CODE), v(PTR)))
bd52 n52 0 v = v(VDDD) * pick(52, v(CODE), v(PTR), v(SEL), unit(6, 4, v(CODE), v(PTR)))
bd53 n53 0 v = v(VDDD) * pick(53, v(CODE), v(PTR), v(SEL), unit(6, 5, v(CODE), v(PTR)))
bd54 n54 0 v = v(VDDD) * pick(54, v(CODE), v(PTR), v(SEL), unit(6, 6, v(CODE), v(PTR)))
bd55 n55 0 v = v(VDDD) * pick(55, v(CODE), v(PTR), v(SEL), unit(6, 7, v(CODE), v(PTR)))
bd56 n56 0 v = v(VDDD) * pick(56, v(CODE), v(PTR), v(SEL), unit(7, 0, v(CODE), v(PTR)))
bd57 n57 0 v = v(VDDD) * pick(57, v(CODE), v(PTR), v(SEL), unit(7, 1, v(CODE), v(PTR)))
bd58 n58 0 v = v(VDDD) * pick(58, v(CODE), v(PTR), v(SEL), unit(7, 2, v(CODE), v(PTR)))
bd59 n59 0 v = v(VDDD) * pick(59, v(CODE), v(PTR), v(SEL), unit(7, 3, v(CODE), v(PTR)))
bd60 n60 0 v = v(VDDD) * pick(60, v(CODE), v(PTR), v(SEL), unit(7, 4, v(CODE), v(PTR)))
bd61 n61 0 v = v(VDDD) * pick(61, v(CODE), v(PTR), v(SEL), unit(7, 5, v(CODE), v(PTR)))
bd62 n62 0 v = v(VDDD) * pick(62, v(CODE), v(PTR), v(SEL), unit(7, 6, v(CODE), v(PTR)))
bd63 n63 0 v = v(VDDD) * pick(63, v(CODE), v(PTR), v(SEL), unit(7, 7, v(CODE), v(PTR)))

* QUARTER AND HALF CELLS
bd64 n64 0 v = v(VDDD) * pick(64, v(CODE), v(PTR), v(SEL), floor(v(CODE) + 0.01) - 2 * floor((v(CODE) + 0.01) / 2))
bd65 n65 0 v = v(VDDD) * pick(65, v(CODE), v(PTR), v(SEL), floor((v(CODE) + 0.01) / 2) - 2 *
+ floor((v(CODE) + 0.01) / 4))

* register drive
rd0 n0 D0 1k
rd1 n1 D1 1k
rd2 n2 D2 1k
rd3 n3 D3 1k
rd4 n4 D4 1k
rd5 n5 D5 1k
rd6 n6 D6 1k
rd7 n7 D7 1k
rd8 n8 D8 1k
rd9 n9 D9 1k
rd10 n10 D10 1k
rd11 n11 D11 1k
rd12 n12 D12 1k
rd13 n13 D13 1k
rd14 n14 D14 1k
rd15 n15 D15 1k
rd16 n16 D16 1k
rd17 n17 D17 1k
rd18 n18 D18 1k
rd19 n19 D19 1k
rd20 n20 D20 1k
rd21 n21 D21 1k
rd22 n22 D22 1k
rd23 n23 D23 1k
rd24 n24 D24 1k
rd25 n25 D25 1k
rd26 n26 D26 1k
rd27 n27 D27 1k
rd28 n28 D28 1k
rd29 n29 D29 1k
rd30 n30 D30 1k
rd31 n31 D31 1k
rd32 n32 D32 1k
rd33 n33 D33 1k
rd34 n34 D34 1k
rd35 n35 D35 1k
rd36 n36 D36 1k
rd37 n37 D37 1k
rd38 n38 D38 1k
rd39 n39 D39 1k
rd40 n40 D40 1k
rd41 n41 D41 1k
rd42 n42 D42 1k
rd43 n43 D43 1k
rd44 n44 D44 1k
rd45 n45 D45 1k
rd46 n46 D46 1k
rd47 n47 D47 1k
rd48 n48 D48 1k
rd49 n49 D49 1k
rd50 n50 D50 1k
rd51 n51 D51 1k
rd52 n52 D52 1k
rd53 n53 D53 1k
rd54 n54 D54 1k
rd55 n55 D55 1k
rd56 n56 D56 1k
rd57 n57 D57 1k
rd58 n58 D58 1k
rd59 n59 D59 1k
rd60 n60 D60 1k
rd61 n61 D61 1k
rd62 n62 D62 1k
rd63 n63 D63 1k
rd64 n64 D64 1k
rd65 n65 D65 1k
.ends
