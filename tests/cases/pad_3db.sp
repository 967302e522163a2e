* Matched 3.01 dB resistive pi pad between noiseless 50 ohm terminations
* @CIRCUIT@ is the simulation temperature and @PAD@ the pad's own, both in C.
.param k=sqrt(2)
.param rshunt={50 * (k + 1) / (k - 1)} rseries={50 * (k * k - 1) / (2 * k)}
.temp @CIRCUIT@

VS emf 0 dc 0 ac 1
RS emf in 50 noisy=0
R1 in 0 {rshunt} dtemp={@PAD@ - @CIRCUIT@}
R2 in out {rseries} dtemp={@PAD@ - @CIRCUIT@}
R3 out 0 {rshunt} dtemp={@PAD@ - @CIRCUIT@}
RL out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(out) VS lin 18 3.1e9 4.8e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
