def prbs7(count, seed=0x7F):
    """PRBS-7 bits, x^7 + x^6 + 1 (ITU-T O.150), from a register loaded with seed."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
