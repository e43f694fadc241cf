* Test case: an extraction whose rppd are 10 um wide, not the drawn 10.5 um; crenel check-em must fail.
.subckt crenel_term100 inp inn vcm iovdd iovss vdd vss
X0 vcm__label1xt0 inn__label2xt0 iovss__label3xt0 rppd l=1.73u w=10u postsim=1
X1 inp__label0xt0 vcm__label1xt0 iovss__label3xt1 rppd l=1.73u w=10u postsim=1
.ends
