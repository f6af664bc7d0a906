"""Clamp command benches"""
