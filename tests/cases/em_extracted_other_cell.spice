* Test case: an extraction of another cell; crenel check-em must fail.
.subckt crenel_other a b
X0 a b sub rppd l=1.73u w=10.5u
.ends
