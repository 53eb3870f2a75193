"""ilomix behavioural model"""
