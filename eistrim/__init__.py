"""Measurements and command benches of the Eistrim reference."""
