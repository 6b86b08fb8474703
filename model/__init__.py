"""Frame-memory column model"""
