* caddis-nest step: full-scale step 0 to 255 to 0 at pointer 0, both edges and both outputs
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/spice/unit_array.spice"
.include "$ROOT/benches/harness.spice"

* CLOCK
* starts high so that the latches are transparent at the operating point
vclk CLKP 0 pulse({vddd} 0 10n 100p 100p 4.9n 10n)
vclkdc CLKS CLKP 0
rclk CLKS CLK 50

* CODE
* register drive of code 0 to 255 to 0, changing 0.5 ns after falling CLK edges,
* latched on the rising edges at 35 ns and 75 ns. Unit 7 of subarray 0 stays on IOUTN.
vstep DSP 0 pwl(0 0 30.5n 0 30.6n {vddd} 70.5n {vddd} 70.6n 0)
vstepdc DS DSP 0
vlow DZ 0 0
rd0 DS D0 1k
rd1 DS D1 1k
rd2 DS D2 1k
rd3 DS D3 1k
rd4 DS D4 1k
rd5 DS D5 1k
rd6 DS D6 1k
rd7 DZ D7 1k
rd8 DS D8 1k
rd9 DS D9 1k
rd10 DS D10 1k
rd11 DS D11 1k
rd12 DS D12 1k
rd13 DS D13 1k
rd14 DS D14 1k
rd15 DS D15 1k
rd16 DS D16 1k
rd17 DS D17 1k
rd18 DS D18 1k
rd19 DS D19 1k
rd20 DS D20 1k
rd21 DS D21 1k
rd22 DS D22 1k
rd23 DS D23 1k
rd24 DS D24 1k
rd25 DS D25 1k
rd26 DS D26 1k
rd27 DS D27 1k
rd28 DS D28 1k
rd29 DS D29 1k
rd30 DS D30 1k
rd31 DS D31 1k
rd32 DS D32 1k
rd33 DS D33 1k
rd34 DS D34 1k
rd35 DS D35 1k
rd36 DS D36 1k
rd37 DS D37 1k
rd38 DS D38 1k
rd39 DS D39 1k
rd40 DS D40 1k
rd41 DS D41 1k
rd42 DS D42 1k
rd43 DS D43 1k
rd44 DS D44 1k
rd45 DS D45 1k
rd46 DS D46 1k
rd47 DS D47 1k
rd48 DS D48 1k
rd49 DS D49 1k
rd50 DS D50 1k
rd51 DS D51 1k
rd52 DS D52 1k
rd53 DS D53 1k
rd54 DS D54 1k
rd55 DS D55 1k
rd56 DS D56 1k
rd57 DS D57 1k
rd58 DS D58 1k
rd59 DS D59 1k
rd60 DS D60 1k
rd61 DS D61 1k
rd62 DS D62 1k
rd63 DS D63 1k
rd64 DS D64 1k
rd65 DS D65 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FINAL VALUES
* DC outputs of codes 0 and 255 from operating points with the latches transparent
op
let rail = v(vddd)
let p0 = i(vmp)
let n0 = i(vmn)
set opplot = $curplot
alter vstepdc dc = $&rail
op
let p255 = i(vmp)
let n255 = i(vmn)
set fullplot = $curplot
setplot new
let number = vector(1)
let final_p0 = {$opplot}.p0
let final_n0 = {$opplot}.n0
let final_p255 = {$fullplot}.p255
let final_n255 = {$fullplot}.n255
wrdata step_final.txt final_p0 final_n0 final_p255 final_n255
alter vstepdc dc = 0

* STEP
save v(CLK) i(vmp) i(vmn) v(xdut.vbp) v(vddd)
save v(xdut.xarray.xu0.common) @m.xdut.xarray.xu0.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xarray.xu0.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
save v(xdut.xarray.xu8.common) @m.xdut.xarray.xu8.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xarray.xu8.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
save v(xdut.xarray.xu63.common) @m.xdut.xarray.xu63.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xarray.xu63.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
save v(xdut.xarray.xhalf.common) @m.xdut.xarray.xhalf.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xarray.xhalf.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
save v(xdut.xarray.xquarter.common) @m.xdut.xarray.xquarter.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xarray.xquarter.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p 110n 0 50p
let vbp = v(xdut.vbp)
let vddd = v(vddd)
let common_u0 = v(xdut.xarray.xu0.common)
let pair_u0 = abs(@m.xdut.xarray.xu0.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xarray.xu0.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
let common_u8 = v(xdut.xarray.xu8.common)
let pair_u8 = abs(@m.xdut.xarray.xu8.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xarray.xu8.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
let common_u63 = v(xdut.xarray.xu63.common)
let pair_u63 = abs(@m.xdut.xarray.xu63.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xarray.xu63.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
let common_half = v(xdut.xarray.xhalf.common)
let pair_half = abs(@m.xdut.xarray.xhalf.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xarray.xhalf.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
let common_quarter = v(xdut.xarray.xquarter.common)
let pair_quarter = abs(@m.xdut.xarray.xquarter.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xarray.xquarter.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
wrdata step.txt v(clk) i(vmp) i(vmn) vbp vddd common_u0 pair_u0 common_u8 pair_u8 common_u63 pair_u63 common_half pair_half common_quarter pair_quarter
.endc
.end
