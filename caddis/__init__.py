"""Measurements and the production tester procedure of the caddis-nest DAC."""
