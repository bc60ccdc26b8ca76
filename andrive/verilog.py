def model(recipe, header):
    signals = [port for port in recipe.ports if port not in ("VDD", "VSS")]
    lines = [f"// {header}", "`timescale 1ns/1ps", "", f"module {recipe.name} ({', '.join(signals)});"]
    inputs = [port for port in signals if port not in recipe.function]
    for port in inputs:
        lines.append(f"  input {port};")
    for port in recipe.function:
        lines.append(f"  output {port};")
    for port, expression in recipe.function.items():
        if expression in ("0", "1"):
            expression = f"1'b{expression}"
        lines.append(f"  assign {port} = {expression};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
