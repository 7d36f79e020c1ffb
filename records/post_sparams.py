"""Four-ports of both band states from the S-parameter deck"""

from benches.post_stability import STATES, two_ports
from measure import post, sparams


def main():
    folder = post.folder()
    for state, state_name in STATES.items():
        # write the four-port, as the stability bench does for its Q-10 part
        scale, (differential, _) = two_ports(folder, "0", state)
        sparams.check_forward(differential, (2.40e9, 5.35e9))
        print(f"post_sparams: {state_name}: wrote corduo_0_{state}.s4p, {scale.size} points "
              f"from {scale[0] / 1e9:g} to {scale[-1] / 1e9:g} GHz")
    print(f"frequency_points = {scale.size}")


if __name__ == "__main__":
    post.run(main, "post_sparams")
