.subckt transformer p_p p_n p_ct s_p s_n s_ct

* primary halves, 0.30 nH, q 11 at 4 GHz
lp_p p_p p_ra 0.30n
rp_p p_ra p_ct 1.014
lp_n p_ct p_rb 0.30n
rp_n p_rb p_n 1.014

* secondary halves, 0.675 nH, q 12 at 4 GHz
ls_p s_p s_ra 0.675n
rs_p s_ra s_ct 2.092
ls_n s_ct s_rb 0.675n
rs_n s_rb s_n 2.092

* couplings
* Same-side halves couple by k_dm and opposite halves by k_dm k_cm, so both the
* differential and the common mode see k_dm between the windings.
kp lp_p lp_n 0.48
ks ls_p ls_n 0.48
kps_same_p lp_p ls_p 0.83
kps_same_n lp_n ls_n 0.83
kps_cross_p lp_p ls_n 0.3984
kps_cross_n lp_n ls_p 0.3984

* oxide to substrate
cox_pp p_p sub_pp 25f
rsub_pp sub_pp 0 500
cox_pn p_n sub_pn 25f
rsub_pn sub_pn 0 500
cox_sp s_p sub_sp 25f
rsub_sp sub_sp 0 500
cox_sn s_n sub_sn 25f
rsub_sn sub_sn 0 500

* between the windings
cww_p p_p s_p 15f
cww_n p_n s_n 15f
.ends transformer
