* VCO analog top
.include vco_v2i.sp
.include vco_dac.sp
.include vco_ring.sp
.include vco_buffer.sp
.include vco_divider.sp

.subckt vco vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd vss

* bias and band
xv2i vctrl vmid hold en pd vbp vbn vcas vcasd enb start vdd vss vco_v2i
xdac b0 b1 b2 b3 b4 iref vbp vcasd enb hold pd vdd vss vco_dac

* oscillator and output path
xring ringp ringn vbp vbn vcas start vdd vss vco_ring
xbuffer ringp ringn clk vbn enb vdd vss vco_buffer
xdivider clk fout enb vdd vss vco_divider

* wire estimates between blocks
* vbp and vbn run the length of the ring row, about 60 um of Metal2 each
cvbp vbp vss 8f
cvbn vbn vss 8f
cen en vss 6f
cclk clk vss 3f

.ends vco
