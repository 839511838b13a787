import math

release = 100e-9
tau = 50e-9


def steps(end=3e-6, step=0.5e-9, start=0.0):
    count = round((end - start) / step)
    times = [start + (end - start) * k / count for k in range(count + 1)]
    times[-1] = end
    return times


def rc(times, before, after, constant=tau):
    return [before if time < release else after + (before - after) * math.exp(-(time - release) / constant)
            for time in times]
