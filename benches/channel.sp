channel at the mid trim code, one rotation after reset

.include ../cells/amp_core.spice
.include ../cells/aster_pixel.spice
.include channel_top.inc
.include top_wires.inc
.param vdd=1.2 trim_code=16 vbe_mode=0
.include channel_rotation.inc
.end
