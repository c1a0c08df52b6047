"""Bench steps of the avemdac decks."""
