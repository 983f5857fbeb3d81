HLRFF_X1 hiz_hold without its return
* ------------------------------------------------------------------------------------------------
* no_back_ns.sp: hiz_hold's constants with back_ns left out
* ------------------------------------------------------------------------------------------------
.param hold_ns     = 1900
.param q_hit_fc    = 6.4
.param d_flip_ns   = 3
.param force_ns    = 4.5
.end
