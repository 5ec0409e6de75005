from dataclasses import dataclass, field


def fmt(value):
    return f"{value:.10g}"


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)

    def device(self, name, nets, model, **params):
        values = " ".join(f"{key}={fmt(value)}" for key, value in params.items())
        self.lines.append(f"X{name} {' '.join(nets)} {model} {values}")

    def text(self):
        body = "\n".join(self.lines)
        return f".subckt {self.name} {' '.join(self.ports)}\n{body}\n.ends {self.name}\n"
