"""Hand models"""
