* rutile_lna as the benches see it, awake
.include rutile_place.sp

* hold pd low
vpd pd 0 0
