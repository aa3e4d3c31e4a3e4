"""Measurement of the mobilerailguard benches: reads the decks' raw files and prints figures."""
