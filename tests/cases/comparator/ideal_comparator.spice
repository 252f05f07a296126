* Ideal stand-in for the trim comparator, for the tests of its bench. It holds X while
* auto_zero is high and then compares X with the held value plus comparator_offset;
* comparator_sign = -1 inverts its output, and comparator_tap_only = 1 ignores far_top.
.subckt trim_comparator vdd vdd_ctrl vss sense target target_tap far_top auto_zero higher
Bx x vss V = V(sense) - ({comparator_tap_only} > 0.5 || V(far_top) > V(vdd_ctrl)/2 ? V(target_tap) : V(target))
Shold x held auto_zero vss hold_switch
.model hold_switch sw vt=0.6 vh=0 ron=1 roff=1e15
Chold held vss 1n
Bout higher vss V = V(vdd_ctrl)*(0.5 + 0.5*tanh({comparator_sign}*(V(x) - V(held) - {comparator_offset})/1u))
.ends
