"""Kit layer"""
