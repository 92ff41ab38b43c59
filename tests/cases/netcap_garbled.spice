* a capacitor without its value
C0 pg vss
