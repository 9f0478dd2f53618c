gleam-biquad common-mode loop margins with the switches held
.include benches/held.sp
.include benches/loops.sp

* common-mode injection, in phase on the two sides
.param sign=1
.end
