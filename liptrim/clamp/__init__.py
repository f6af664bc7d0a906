"""Overvoltage rail clamp"""
