.param flo=942.5e6
.param f2lo={2*fref}
