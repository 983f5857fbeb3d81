HLRFF_X1 hiz_hold with a garbled hold
* ------------------------------------------------------------------------------------------------
* hold_garbled.sp: hiz_hold's hold written with letters O
* ------------------------------------------------------------------------------------------------
.param hold_ns     = 12OO
.param back_ns     = 2
.param q_hit_fc    = 6.42
.end
