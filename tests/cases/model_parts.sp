* lone parts of known value, named as bench/model.py names them
VAr1 ar1 0 dc 0 ac 1
VBr1 br1 0 0
R1 ar1 br1 300
VArf arf 0 dc 0 ac 1
VBrf brf 0 0
RF arf brf 3k
CPF arf brf 20f
VAcdc acdc 0 dc 0 ac 1
CDC acdc 0 6p
VACHOKE achoke 0 dc 0 ac 1
LCHOKE achoke mchoke 18n
RCHOKE mchoke 0 6.17
VAMIX amix 0 dc 0 ac 1
RMIX amix 0 2k
RFEED vbcg 0 1k
CPROBE vbcg probe 1
VPROBE probe 0 dc 0 ac 1
HPROBE nprobe 0 VPROBE 1
RSPAD extpad 0 50 noisy=0
RBWPAD extpad rfpad 10
CPAD rfpad 0 40f
VRFPAD rfpad 0 dc 0 ac 1
HPAD npad 0 VRFPAD 1
VLINK link 0 dc 0 ac 1
RSLINK link extlink 50 noisy=0
RBWLINK extlink rflink 10
CLINK rflink 0 40f
VRFLINK rflink 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 10 0.7g 2.5g
wrdata model_parts.txt i(vbr1) i(vbrf) i(vacdc) i(vachoke) i(vamix) i(vprobe) i(vrfpad) i(vrflink)
noise v(nprobe) vprobe lin 10 0.7g 2.5g
setplot noise1
wrdata model_feed.txt onoise_spectrum
noise v(npad) vrfpad lin 10 0.7g 2.5g
setplot noise3
wrdata model_pad.txt onoise_spectrum
.endc
.end
