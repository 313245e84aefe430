import rf

BAND = (2.2e9, 2.7e9)
CENTRE = 2.45e9
SOURCE_OHM = 50.0


def print_match(path):
    """S11 over the band and the pad-to-mix gain, from an AC run driven at rf_in."""
    freq, match = rf.read_wrdata(path, required=("v(rf_in)", "v(mix)"))
    print(f"s11_db = {rf.worst_s11_db(freq, rf.s11_one_port(match['v(rf_in)']), *BAND):.3f}")
    print(f"gain_db = {rf.gain_db(freq, match['v(mix)'], match['v(rf_in)'], CENTRE):.3f}")
    print(f"gain_edge_db = {rf.worst_gain_db(freq, match['v(mix)'], match['v(rf_in)'], BAND):.3f}")


def print_noise_figure(path):
    """NF at the centre from a .noise run with a noiseless source; returns the frequencies and vectors read."""
    freq, vectors = rf.read_wrdata(path, required=("inoise_spectrum", "onoise_spectrum"))
    print(f"nf_db = {rf.nf_db(freq, vectors['inoise_spectrum'], SOURCE_OHM, CENTRE, noiseless_source=True):.3f}")
    return freq, vectors
