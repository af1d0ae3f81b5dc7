* a run deck as signoff writes it for --at flo=925.2e6
.param flo=925200000.0
.param flo=942.5e6
.param f2lo={2*flo}
.param conv_stop=0.5e-6
.param flo=925200000.0
.end
