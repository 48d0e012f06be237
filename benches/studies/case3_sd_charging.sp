Case 3: SD lines charged from a 2 uA reference
* Ideal elements only, so no corner library is loaded.
.param rtop=450k rbottom=1.2meg cload=4.5p

* FEED RESISTOR FROM VDDH, AS A SHUNT STACK BEFORE IT CONDUCTS
vddh vddh 0 dc 3.3
rfeed vddh sd_feed {rtop}
cfeed sd_feed 0 {cload}

* THEVENIN MODEL OF THE 450 kOHM AND 1.2 MOHM DIVIDER
vthev vthev 0 dc 2.4
rthev vthev sd_divider {rtop*rbottom/(rtop+rbottom)}
cdivider sd_divider 0 {cload}

.control
set num_threads=1
tran 5n 20u 0 5n uic
meas tran feed_v find v(sd_feed) at=1u
meas tran feed_t when v(sd_feed)=2.376 rise=1
meas tran divider_v find v(sd_divider) at=1u
meas tran divider_t when v(sd_divider)=2.376 rise=1
let case3_feed_v_1us = feed_v
let case3_feed_t_2v376_ns = 1e9*feed_t
let case3_divider_v_1us = divider_v
let case3_divider_t_2v376_ns = 1e9*divider_t
print case3_feed_v_1us
print case3_feed_t_2v376_ns
print case3_divider_v_1us
print case3_divider_t_2v376_ns
.endc
.end
