* Eistrim: the netlists of the leaf cells and the decoder, for benches (make all writes them).
.include "../build/xschem/ptat_core.spice"
.include "../build/xschem/vi.spice"
.include "../build/xschem/ea.spice"
.include "../build/xschem/startup.spice"
.include "../build/xschem/bias.spice"
.include "../build/xschem/trim_mux.spice"
.include "../build/xschem/rng_div.spice"
.include "../build/xschem/lpf.spice"
.include "../build/xschem/follower.spice"
.include "../build/trim_dec/trim_dec.spice"
