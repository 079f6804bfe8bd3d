"""Sizes capacitor-coupled level-shifter receivers on SKY130 1.8 V devices."""
