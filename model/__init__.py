"""pan-vernier models"""
