* bits_disagree.sp   A deck whose control block counts other bits

.param   bits=5
.csparam bits=4
.end
