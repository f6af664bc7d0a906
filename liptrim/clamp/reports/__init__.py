"""Clamp reports"""
