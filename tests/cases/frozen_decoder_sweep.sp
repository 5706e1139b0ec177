* frozen_decoder alone: every code at every pointer, as one flat DC sweep index
.include ../../benches/frozen_decoder.spice

vddd VDDD 0 1.8
vsel SEL 0 -1

* index 256 p + c gives pointer p and code c
vidx IDX 0 0
bptr PTR 0 v = floor((v(IDX) + 0.01) / 256)
bcode CODE 0 v = v(IDX) - 256 * floor((v(IDX) + 0.01) / 256)

xdec VDDD CODE PTR SEL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20
+ D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43
+ D44 D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64 D65
+ frozen_decoder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* FROZEN MAPPING
dc vidx 0 2047 1
let code = v(code)
let pointer = v(ptr)
wrdata frozen_decoder.txt code pointer v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21)
+ v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34)
+ v(d35) v(d36) v(d37) v(d38) v(d39) v(d40) v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47)
+ v(d48) v(d49) v(d50) v(d51) v(d52) v(d53) v(d54) v(d55) v(d56) v(d57) v(d58) v(d59) v(d60)
+ v(d61) v(d62) v(d63) v(d64) v(d65)

* EACH CONTROL ALONE
* at pointer 0 and code 173, which SEL must override
alter vidx dc = 173
dc vsel 0 66 1
let selected = v(sel)
wrdata frozen_decoder_select.txt selected v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21)
+ v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34)
+ v(d35) v(d36) v(d37) v(d38) v(d39) v(d40) v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47)
+ v(d48) v(d49) v(d50) v(d51) v(d52) v(d53) v(d54) v(d55) v(d56) v(d57) v(d58) v(d59) v(d60)
+ v(d61) v(d62) v(d63) v(d64) v(d65)
.endc
.end
