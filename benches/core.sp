* mixer_core bench: LO feedthrough of the drawn core in the chain's loads, code 8, RF source off
.include $ROOT/build/lna.spice
.include $ROOT/build/if_buffer.spice
.include $ROOT/build/bias.spice
.include $ROOT/build/trim_comparator.spice
.include lo_ft.sp
.end
