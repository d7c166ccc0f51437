"""Viotick measurement code: what the ngspice decks cannot print themselves."""
