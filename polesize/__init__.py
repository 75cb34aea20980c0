"""Sizing of the residue amplifier of a 1.5-bit pipeline ADC stage on SKY130."""
