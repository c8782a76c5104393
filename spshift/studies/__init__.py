"""Studies of candidate designs"""
