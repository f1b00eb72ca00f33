* pinstack sp: mixed-mode stability factors from four-port S-parameters
.include fixture.spice

* ports 1 and 2 take the generators' place, 3 and 4 the modulator's arms
vport1 inp 0 dc 0 ac 1 portnum 1 z0 50
vport2 inn 0 dc 0 ac 1 portnum 2 z0 50
vport3 loadp board dc 0 ac 1 portnum 3 z0 50
vport4 loadn board dc 0 ac 1 portnum 4 z0 50

.include trim.spice

.control
sp dec 40 1meg 20g
set wr_singlescale
set wr_vecnames
wrdata sp.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
