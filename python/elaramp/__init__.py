"""Measurement and production trim for the elaramp first-order-hold DAC."""
