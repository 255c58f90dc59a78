"""Measurement code for Andsam's benches: edge timing, spur, power, pump charges and the whole-loop run."""
