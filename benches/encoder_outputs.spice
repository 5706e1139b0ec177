* ENCODER OUTPUTS
* The d_cosim encoder (its .model line stays in each deck, which fills in $ROOT) and its 66
* outputs as 100 ps edges between the rails.
adut [leaf_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d] [
+ dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53 dout52
+ dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38
+ dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ null dem_encoder
.model drive_bridge dac_bridge (out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)
adrive [dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53
+ dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39
+ dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25
+ dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [drive65 drive64 drive63 drive62 drive61 drive60 drive59 drive58 drive57 drive56 drive55 drive54
+ drive53 drive52 drive51 drive50 drive49 drive48 drive47 drive46 drive45 drive44 drive43 drive42
+ drive41 drive40 drive39 drive38 drive37 drive36 drive35 drive34 drive33 drive32 drive31 drive30
+ drive29 drive28 drive27 drive26 drive25 drive24 drive23 drive22 drive21 drive20 drive19 drive18
+ drive17 drive16 drive15 drive14 drive13 drive12 drive11 drive10 drive9 drive8 drive7 drive6 drive5
+ drive4 drive3 drive2 drive1 drive0] drive_bridge
