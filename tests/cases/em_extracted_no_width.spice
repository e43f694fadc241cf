* Test case: an rppd without w (line 3); crenel check-em must fail there.
.subckt crenel_term100 inp inn vcm iovdd iovss vdd vss
X0 vcm__label1xt0 inn__label2xt0 iovss__label3xt0 rppd l=1.73u postsim=1
.ends
