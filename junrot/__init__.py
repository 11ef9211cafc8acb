"""Junrot: second-order delta-sigma modulator for the cell-voltage channel of a battery monitor."""
