import rf

BAND = (2.2e9, 2.7e9)
CENTRE = 2.45e9
SOURCE_OHM = 50.0


def match_figures(path):
    """S11 over the band and the pad-to-mix gain at the centre and band edges, from an AC run driven at rf_in."""
    freq, match = rf.read_wrdata(path, required=("v(rf_in)", "v(mix)"))
    pad, mix = match["v(rf_in)"], match["v(mix)"]
    return {"s11_db": rf.worst_s11_db(freq, rf.s11_one_port(pad), *BAND),
            "gain_db": rf.gain_db(freq, mix, pad, CENTRE),
            "gain_edge_db": rf.worst_gain_db(freq, mix, pad, BAND)}


def print_match(path):
    for name, value in match_figures(path).items():
        print(f"{name} = {value:.3f}")


def read_noise(path):
    return rf.read_wrdata(path, required=("inoise_spectrum", "onoise_spectrum"))


def noise_figure_db(freq, vectors, noiseless_source=True, f0=CENTRE):
    """NF at f0 (the centre unless given) from a .noise run; the bench's source resistor is noiseless, so its 290 K is added here."""
    return rf.nf_db(freq, vectors["inoise_spectrum"], SOURCE_OHM, f0, noiseless_source=noiseless_source)


def print_noise_figure(path):
    """Print the NF at the centre; returns the frequencies and vectors read."""
    freq, vectors = read_noise(path)
    print(f"nf_db = {noise_figure_db(freq, vectors):.3f}")
    return freq, vectors
