HLRFF_X1 hiz_hold with a garbled disturbance
* ------------------------------------------------------------------------------------------------
* hit_garbled.sp: hiz_hold's disturbance written with a decimal comma
* ------------------------------------------------------------------------------------------------
.param hold_ns     = 1200
.param back_ns     = 2
.param q_hit_fc    = 6,42
.end
