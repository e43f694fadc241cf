* Test case: crenel_term100 as extracted, cut to its two rppd; crenel check-em's cross-check must pass.
.subckt crenel_term100 inp inn vcm iovdd iovss vdd vss
X0 vcm__label1xt0 inn__label2xt0 iovss__label3xt0 rppd l=1.73u w=10.5u postsim=1
X1 inp__label0xt0 vcm__label1xt0 iovss__label3xt1 rppd l=1.73u w=10.5u postsim=1
Rw0 inn inn__label2xt0 1.2129
.ends
