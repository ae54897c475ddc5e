"""Post script of the noise bench: noise figure at the band centre."""

from . import post, rf, wrdata

CENTRE = 24.125e9

# file and vector that tb/noise.sp writes
RUN = "noise.txt"
VECTOR = "inoise_spectrum"


def measure(folder):
    frequency, vectors = wrdata.read(folder / RUN, [VECTOR], complex_values=False)
    return {"nf_db": float(rf.noise_figure_db(rf.at(frequency, vectors[VECTOR], CENTRE)))}


if __name__ == "__main__":
    post.main("euclna.noise", measure)
