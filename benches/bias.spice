* ring load bias
.param vctrl_bias=0
