gleam-biquad OTA loop margins with the switches held
.include benches/held.sp
.include benches/loops.sp

* differential injection, antiphase on the two sides
.param sign=-1
.end
