"""Hurdle: a clock-multiplying PLL on ASAP7. Bench drivers and measurement code."""
