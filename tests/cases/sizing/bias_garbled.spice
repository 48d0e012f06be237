* bias levels of dtc8, written by yancap from the design description
.param g_on=3.3 g_off=1.2 sd_on=0 sd_off=2.4
VG g 0 dc 3.3
