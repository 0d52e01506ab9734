"""Loop model of ctdsm"""
