.subckt transformer p_p p_n p_ct s_p s_n s_ct

* windings left open, the stand-in oscillator drives the drains
rp_p p_p p_ct 1meg
rp_n p_n p_ct 1meg
rs_p s_p s_ct 1meg
rs_n s_n s_ct 1meg
.ends transformer
