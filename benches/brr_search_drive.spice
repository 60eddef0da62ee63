* controls of brr_reference for the DC testbenches, with the offset search step
* A level shifter flipping in a DC sweep is a jump that Newton cannot follow: at
* the slow corner and 110 C about a third of the DAC steps fell back to gmin
* stepping. At DC a shifter output sits exactly at vss or vdd, so these benches
* drive the shifted nets from the bench, at the rail and behind 1 kohm, roughly
* the on resistance of a shifter's output stage. High levels follow vdd. The
* static trim code still goes through the trim shifters of brr_reference.
.subckt brr_search_drive vdd vss vdd_logic trim0 trim1 trim2 trim3 trim4 trim5 swap_h swap_hb
+ track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb d0_h d1_h d2_h d3_h d4_h
+ d0_hb d1_hb d2_hb d3_hb d4_hb

* trim code 32, 1.2 V behind 1 kohm like a stdcell output
Vtrim0 trim0_s vss 0
Vtrim1 trim1_s vss 0
Vtrim2 trim2_s vss 0
Vtrim3 trim3_s vss 0
Vtrim4 trim4_s vss 0
Vtrim5 trim5_s vss {vdd_logic}
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k
Rtrim4 trim4_s trim4 1k
Rtrim5 trim5_s trim5 1k

* holds, comparator in reset
* Vtrack at 1 keeps both holds tracking, as in the search. At 0 both holds are
* open, as brr_cal leaves them after ready (see the keepers in brr_dc_reference.spice).
Vtrack track vss 1
Bta_h ta_h_s vss v = v(vdd)*v(track)
Bta_hb ta_hb_s vss v = v(vdd)*(1 - v(track))
Btb_h tb_h_s vss v = v(vdd)*v(track)
Btb_hb tb_hb_s vss v = v(vdd)*(1 - v(track))
Bst_h st_h_s vss v = 0
Bst_hb st_hb_s vss v = v(vdd)
Rta_h ta_h_s track_a_h 1k
Rta_hb ta_hb_s track_a_hb 1k
Rtb_h tb_h_s track_b_h 1k
Rtb_hb tb_hb_s track_b_hb 1k
Rst_h st_h_s strobe_h 1k
Rst_hb st_hb_s strobe_hb 1k

* search step
* A DC sweep of vstep walks the offset search through every DAC code in both load
* positions, each point starting from the last, because separate op runs each
* start afresh and fall back to gmin stepping. The step is Gray coded onto swap
* (bit 0) and the code (bits 1 to 5), so one control changes from one point to
* the next. The default 63 is code 16 with swap low. Every floor() is taken half
* a step away from its edge, so that a step a few microvolts off its integer
* during Newton iterations never flips a bit.
* Steps past 63 hold code 16 with swap low, for benches that sweep on past the search.
.func step_bit(s, w) = floor((min(s, 63) + 0.5)/w) - 2*floor((min(s, 63) + 0.5)/(2*w))
.func gray_bit(s, w) = abs(step_bit(s, w) - step_bit(s, 2*w))
Vstep step vss 63
Bswap_h swap_h_s vss v = v(vdd)*gray_bit(v(step), 1)
Bswap_hb swap_hb_s vss v = v(vdd) - v(swap_h_s)
Bd0_h d0_h_s vss v = v(vdd)*gray_bit(v(step), 2)
Bd0_hb d0_hb_s vss v = v(vdd) - v(d0_h_s)
Bd1_h d1_h_s vss v = v(vdd)*gray_bit(v(step), 4)
Bd1_hb d1_hb_s vss v = v(vdd) - v(d1_h_s)
Bd2_h d2_h_s vss v = v(vdd)*gray_bit(v(step), 8)
Bd2_hb d2_hb_s vss v = v(vdd) - v(d2_h_s)
Bd3_h d3_h_s vss v = v(vdd)*gray_bit(v(step), 16)
Bd3_hb d3_hb_s vss v = v(vdd) - v(d3_h_s)
Bd4_h d4_h_s vss v = v(vdd)*step_bit(v(step), 32)
Bd4_hb d4_hb_s vss v = v(vdd) - v(d4_h_s)
Rswap_h swap_h_s swap_h 1k
Rswap_hb swap_hb_s swap_hb 1k
Rd0_h d0_h_s d0_h 1k
Rd0_hb d0_hb_s d0_hb 1k
Rd1_h d1_h_s d1_h 1k
Rd1_hb d1_hb_s d1_hb 1k
Rd2_h d2_h_s d2_h 1k
Rd2_hb d2_hb_s d2_hb 1k
Rd3_h d3_h_s d3_h 1k
Rd3_hb d3_hb_s d3_hb 1k
Rd4_h d4_h_s d4_h 1k
Rd4_hb d4_hb_s d4_hb 1k
.ends brr_search_drive
