import sys

from model.conversion import CodeError, reading_volts


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model.read NRAW NCAL", file=sys.stderr)
        return 2
    try:
        reading = reading_volts(*arguments)
    except CodeError as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    print(f"reading_mv = {reading * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
