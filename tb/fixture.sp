.include ../ip/coil.sp
.include ../ip/barloop_core.sp
.include ../ip/barloop.sp

.include supply.sp

XDUT rfin out vctrl range en iref vdd 0 barloop
