from kokab import bench


def measure(run):
    code, f0, q = bench.best_code(run, every=True)
    return {"code": code, "f0_mhz": f0 / 1e6, "q": q}


if __name__ == "__main__":
    bench.main(measure)
