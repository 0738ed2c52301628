"""The real-number model of VREF (model/eistrim.sv): its parameters from the block benches, its runs in
Icarus, and its comparison with the whole circuit. `python3 -m eistrim.model` is the model bench."""
