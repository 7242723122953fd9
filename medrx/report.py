import resource


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figure(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
