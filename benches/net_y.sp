net_y : palna_net as a five-port over the model's band
* ----------------------------------------------------------------------------
* net_y.sp : drawn network MIMs, five-port S-parameters
* ----------------------------------------------------------------------------
* Every pin of palna_net is a 50 ohm port, so the model reads its MIMs and
* their plate and fringe capacitance from the extraction at the corner.

xnet    p  a  n  ga  gn  palna_net
vp      p   0  dc 0 ac 1 portnum 1 z0 50
va      a   0  dc 0 ac 0 portnum 2 z0 50
vn      n   0  dc 0 ac 0 portnum 3 z0 50
vga     ga  0  dc 0 ac 0 portnum 4 z0 50
vgn     gn  0  dc 0 ac 0 portnum 5 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 31 2.30e9 2.60e9
wrdata net_s.data s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5
.endc
.end
