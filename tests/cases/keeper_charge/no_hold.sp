HLRFF_X1 hiz_hold without its hold
* ------------------------------------------------------------------------------------------------
* no_hold.sp: hiz_hold's constants with hold_ns left out
* ------------------------------------------------------------------------------------------------
.param back_ns     = 2
.param q_hit_fc    = 6.42
.end
