"""nandu-notch measurement and trim package"""
