"""Sizing, trimming, layout and sign-off of an overvoltage rail clamp in SKY130."""
