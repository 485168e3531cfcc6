whole macro extracted flat, at the mid trim code, one rotation after reset

* The top level is the macro's own extraction, so the top-level wire estimates stay out.
.include channel_top.inc
.param vdd=1.2 trim_code=16 vbe_mode=0
.include channel_rotation.inc
.end
