from .compression import (available_power_dbm, emf_amplitude, fundamental_amplitude,
                          input_p1db_dbm, step_gains_db)
from .edges import edges_after, first_rise
from .errors import MeasurementError
from .noise import (BOLTZMANN, T0, Contribution, format_contributors, nf_db, noise_contributors,
                    noise_factor)
from .sparams import (gain_db, min_mu, mu_factor, one_port_network, s11_db, s11_one_port,
                      two_port_from_wrdata, two_port_network, worst_gain_db, worst_s11_db)
from .wrdata import Vectors, read_wrdata, vector_key
