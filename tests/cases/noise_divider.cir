* noise_divider: thermal noise of a 1k and 3k divider, gain 0.75 to out

vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 5 10 20k 1
setplot noise1
wrdata noise_divider.txt onoise_spectrum inoise_spectrum onoise_r1 onoise_r2
quit
.endc
.end
