* a capacitor whose value is no number
C0 pg vss lots
