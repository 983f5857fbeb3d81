HLRFF_X1 hiz_hold without its disturbance
* ------------------------------------------------------------------------------------------------
* no_hit.sp: hiz_hold's constants with q_hit_fc left out
* ------------------------------------------------------------------------------------------------
.param hold_ns     = 1200
.param back_ns     = 2
.end
