* core: both rings, their buffers and the header
.subckt core VDDA VSS VIN PWR_EN RUN CKN CKP
xhdr VDDA VSS PWR_EN VDDRN VDDRP VDDRB CKN CKP hdr

* mirrored halves, each ring on its own rail
xnring VIN RUN tapn VDDRN VSS nring
* nring taps swing high, pring taps low
xbufn tapn CKN VDDRN VDDRB VSS buf pwidth=2u plength=0.13u nwidth=0.3u nlength=1u
xpring VIN RUN tapp VDDRP VSS pring
xbufp tapp CKP VDDRP VDDRB VSS buf pwidth=0.3u plength=1u nwidth=1u nlength=0.13u
.ends core
