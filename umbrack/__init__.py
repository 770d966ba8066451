"""Umbrack transmit clock PLL: benches, measurements and kit tables."""
