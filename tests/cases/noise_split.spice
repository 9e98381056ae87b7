noise of a divider, written whole
V1 in 0 dc 0 ac 1
Rvcm in out 1k
Rcarp out 0 3k
.control
set filetype = ascii
noise v(out) V1 lin 1 1k 1k 1
write noise_split.raw
.endc
.end
